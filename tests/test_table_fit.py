import json
import math

import pytest

from nukilcm import table_fit
from nukilcm.waveform import MeasurementError


def frequency(range_, band, code, twist=0.0):
    """A ring whose DAC span shrinks with range and band, with an optional
    change of span with range that differs from band to band."""
    middle = 3.0e9 * 1.15**range_ * 1.06**band
    span = 0.11 - 0.004 * range_ - 0.001 * band + twist * range_ * band
    return middle * math.exp(span * (code - 32) / 63)


def write_log(path, runs, corner="tt", twist=0.0):
    lines = [f"tune_corner {corner}"]
    lines += [f"tune {r} {b} {c} {frequency(r, b, c, twist):.9e}" for r, b, c in runs]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_runs(anchor_range, band, check_range):
    runs = {(r, b, 32) for r in range(4) for b in range(8)}
    runs |= {(r, 0, 0) for r in range(4)} | {(r, 7, 63) for r in range(4)}
    runs |= {(anchor_range, b, c) for b in (0, band, 7) for c in (0, 63)}
    runs |= {(check_range, band, 0), (check_range, band, 63)}
    return sorted(runs)


def test_fit_reproduces_a_ring_of_known_spans(tmp_path):
    log = write_log(tmp_path / "tuning.log", bench_runs(1, 3, 3))
    corner, points = table_fit.merged_points([log])
    table, worst = table_fit.fit_table(points, 1)
    assert corner == "tt"
    # the span is linear in band within ranges, so only the interpolation over bands remains
    for (range_, band, code), (value, measured) in table.items():
        assert value == pytest.approx(frequency(range_, band, code), rel=2e-4)
    assert not table[(2, 5, 63)][1] and table[(2, 0, 0)][1]
    assert worst < 0.02


def test_fit_check_catches_a_span_that_moves_with_range_unevenly(tmp_path):
    log = write_log(tmp_path / "tuning.log", bench_runs(0, 3, 3), twist=0.003)
    _, points = table_fit.merged_points([log])
    _, worst = table_fit.fit_table(points, 0)
    assert worst > 0.5
    output = tmp_path / "table.json"
    assert table_fit.main([str(log), "--anchor-range", "0", "--output", str(output), "--limit", "0.3"]) == 3
    assert not output.exists()


def test_written_table_holds_every_setting_and_says_it_is_fitted(tmp_path):
    log = write_log(tmp_path / "tuning.log", bench_runs(2, 6, 0))
    output = tmp_path / "table.json"
    assert table_fit.main([str(log), "--anchor-range", "2", "--output", str(output), "--limit", "0.3"]) == 0
    data = json.loads(output.read_text())
    settings = {(p["range"], p["band"], p["code"]) for p in data["points"]}
    assert all((r, b, c) in settings for r in range(4) for b in range(8) for c in (0, 32, 63))
    assert "fitted" in data["made_by"] and data["corner"] == "tt"
    assert any(not p["measured"] for p in data["points"])


def test_missing_middle_code_fails(tmp_path):
    runs = [run for run in bench_runs(1, 3, 3) if run != (2, 4, 32)]
    _, points = table_fit.merged_points([write_log(tmp_path / "tuning.log", runs)])
    with pytest.raises(MeasurementError):
        table_fit.fit_table(points, 1)


def test_anchor_range_without_band_seven_fails(tmp_path):
    runs = [run for run in bench_runs(1, 3, 3) if run != (1, 7, 0)]
    _, points = table_fit.merged_points([write_log(tmp_path / "tuning.log", runs)])
    with pytest.raises(MeasurementError):
        table_fit.fit_table(points, 1)


def test_logs_of_two_corners_or_disagreeing_runs_fail(tmp_path):
    first = write_log(tmp_path / "a.log", [(1, 3, 32)])
    with pytest.raises(MeasurementError):
        table_fit.merged_points([first, write_log(tmp_path / "b.log", [(1, 4, 32)], corner="ss")])
    other = tmp_path / "c.log"
    other.write_text("tune_corner tt\ntune 1 3 32 3.1e9\n")
    with pytest.raises(MeasurementError):
        table_fit.merged_points([first, other])
