import json
import math

import pytest

from nukilcm import table_fit
from nukilcm.waveform import MeasurementError


def frequency(range_, band, code, twist=0.0):
    """A ring whose DAC span shrinks with range and band, whose range step grows
    with the band, and with an optional change of span with range that differs
    from band to band."""
    middle = 3.0e9 * 1.15**range_ * 1.06**band * math.exp(0.004 * range_ * band)
    span = 0.11 - 0.004 * range_ - 0.001 * band + twist * range_ * band
    return middle * math.exp(span * (code - 32) / 63)


def write_log(path, runs, corner="tt", twist=0.0, scale=None):
    scale = scale or {}
    lines = [f"tune_corner {corner}"]
    lines += [f"tune {r} {b} {c} {frequency(r, b, c, twist) * scale.get((r, b, c), 1):.9e}" for r, b, c in runs]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_runs(anchor_range, band, check_range):
    runs = {(anchor_range, b, 32) for b in range(8)}
    runs |= {(r, b, 32) for r in range(4) for b in (0, 7)}
    runs |= {(r, 0, 0) for r in range(4)} | {(r, 7, 63) for r in range(4)}
    runs |= {(anchor_range, b, c) for b in (0, band, 7) for c in (0, 63)}
    runs |= {(check_range, band, 0), (check_range, band, 63)}
    return sorted(runs)


def fit(tmp_path, runs, anchor_range, **options):
    _, points = table_fit.merged_points([write_log(tmp_path / "tuning.log", runs, **options)])
    return table_fit.fit_table(points, anchor_range)


def test_fit_reproduces_a_ring_of_known_spans(tmp_path):
    table, worst = fit(tmp_path, bench_runs(1, 3, 3), 1)
    # the log ratio between ranges and the span are linear in band, so the fit is exact
    for (range_, band, code), (value, measured) in table.items():
        assert value == pytest.approx(frequency(range_, band, code), rel=2e-5)
    assert len(table) == 96
    assert table[(1, 4, 32)][1] and table[(2, 7, 32)][1]
    assert not table[(2, 4, 32)][1] and not table[(2, 5, 63)][1] and table[(2, 0, 0)][1]
    assert worst < 0.002


def test_middle_code_follows_the_range_step_of_each_band(tmp_path):
    # band 0 and band 7 step by unequal ratios from range 1 to range 3, which a fit
    # that took one of them alone or swapped them would miss by 0.8 % or more
    table, _ = fit(tmp_path, bench_runs(1, 3, 3), 1)
    for band in (1, 6):
        assert table[(3, band, 32)][0] == pytest.approx(frequency(3, band, 32), rel=2e-5)
        assert not table[(3, band, 32)][1]


def test_check_catches_a_band_run_at_half_its_frequency(tmp_path):
    runs = bench_runs(0, 3, 3)
    log = write_log(tmp_path / "tuning.log", runs, scale={(3, 0, 32): 0.5})
    _, points = table_fit.merged_points([log])
    _, worst = table_fit.fit_table(points, 0)
    # the halved run scales the fitted code 32 at band 3 of range 3 by 0.5**(4/7) and
    # that range's span to code 0 by 2
    assert worst == pytest.approx(100 * (2 ** (3 / 7) - 1), rel=0.01)
    output = tmp_path / "table.json"
    assert table_fit.main([str(log), "--anchor-range", "0", "--output", str(output), "--limit", "0.3"]) == 3
    assert not output.exists()


def test_check_catches_a_span_that_moves_with_range_unevenly(tmp_path):
    _, worst = fit(tmp_path, bench_runs(0, 3, 3), 0, twist=0.003)
    assert worst > 0.5


@pytest.mark.parametrize("low, high", [((3, 3, 0), (3, 3, 63)), ((3, 3, 63), (3, 3, 0))])
def test_check_takes_the_worse_of_its_runs(tmp_path, low, high):
    _, worst = fit(tmp_path, bench_runs(1, 3, 3), 1, scale={low: 1.001, high: 1.004})
    assert worst == pytest.approx(100 * (1 - 1 / 1.004), rel=0.01)


def test_measured_middle_code_off_bands_zero_and_seven_checks_the_fit(tmp_path):
    runs = bench_runs(1, 3, 3) + [(2, 5, 32)]
    table, worst = fit(tmp_path, runs, 1, scale={(2, 5, 32): 1.002})
    assert worst == pytest.approx(100 * (1 - 1 / 1.002), rel=0.01)
    assert table[(2, 5, 32)] == (pytest.approx(frequency(2, 5, 32) * 1.002, rel=1e-8), True)


def test_written_table_holds_every_setting_and_says_it_is_fitted(tmp_path):
    log = write_log(tmp_path / "tuning.log", bench_runs(2, 6, 0))
    output = tmp_path / "table.json"
    assert table_fit.main([str(log), "--anchor-range", "2", "--output", str(output), "--limit", "0.3"]) == 0
    data = json.loads(output.read_text())
    settings = {(p["range"], p["band"], p["code"]) for p in data["points"]}
    assert all((r, b, c) in settings for r in range(4) for b in range(8) for c in (0, 32, 63))
    assert "fitted" in data["made_by"] and data["corner"] == "tt"
    fitted = {(p["range"], p["band"], p["code"]) for p in data["points"] if not p["measured"]}
    assert (0, 3, 32) in fitted and (2, 3, 32) not in fitted


@pytest.mark.parametrize("missing", [(1, 4, 32), (0, 7, 32), (3, 0, 32), (1, 7, 0)])
def test_missing_run_of_the_fit_fails(tmp_path, missing):
    runs = [run for run in bench_runs(1, 3, 3) if run != missing]
    with pytest.raises(MeasurementError):
        fit(tmp_path, runs, 1)


def test_missing_or_garbled_log_fails(tmp_path):
    output = tmp_path / "table.json"
    arguments = ["--anchor-range", "1", "--output", str(output), "--limit", "0.3"]
    assert table_fit.main([str(tmp_path / "absent.log"), *arguments]) == 1
    garbled = write_log(tmp_path / "tuning.log", bench_runs(1, 3, 3))
    garbled.write_text(garbled.read_text().replace("tune 1 4 32 ", "tune 1 4 32 x", 1))
    assert table_fit.main([str(garbled), *arguments]) == 1
    nameless = write_log(tmp_path / "nameless.log", bench_runs(1, 3, 3))
    nameless.write_text(nameless.read_text().replace("tune_corner tt\n", ""))
    assert table_fit.main([str(nameless), *arguments]) == 1
    assert not output.exists()


def test_logs_of_two_corners_or_disagreeing_runs_fail(tmp_path):
    first = write_log(tmp_path / "a.log", [(1, 3, 32)])
    with pytest.raises(MeasurementError):
        table_fit.merged_points([first, write_log(tmp_path / "b.log", [(1, 4, 32)], corner="ss")])
    other = tmp_path / "c.log"
    other.write_text("tune_corner tt\ntune 1 3 32 3.1e9\n")
    with pytest.raises(MeasurementError):
        table_fit.merged_points([first, other])
