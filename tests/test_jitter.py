import argparse
import json
import math

import numpy as np
import pytest

from nukilcm import jitter
from nukilcm.waveform import MeasurementError


def write_slopes(folder, rate_n, rate_p, moved_n=(0.6e-3, 0.0), moved_p=(0.0, 0.9e-3)):
    lines = []
    for gate, (dn, dp) in (("vsn", moved_n), ("vsp", moved_p)):
        frequency = 4e9 * math.exp(-(rate_n * dn + rate_p * dp))
        lines.append(f"{gate} base 4e9 0.37 0.30")
        lines.append(f"{gate} moved {frequency} {0.37 + dn} {0.30 + dp}")
    path = folder / "slopes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rate_n, rate_p", [(-4.3, 5.1), (5.1, -4.3)])
def test_direct_rates_of_known_slopes(tmp_path, rate_n, rate_p):
    # a current into one gate also moves the other a little
    path = write_slopes(tmp_path, rate_n, rate_p, moved_n=(0.6e-3, 0.05e-3), moved_p=(-0.02e-3, 0.9e-3))
    found = jitter.direct_rates(jitter.read_slopes(path))
    assert found == pytest.approx((rate_n, rate_p), rel=1e-6)


def test_faster_ring_for_more_vsn_is_a_negative_rate(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1)
    slopes = jitter.read_slopes(path)
    assert slopes[("vsn", "moved")][0] > slopes[("vsn", "base")][0]
    assert jitter.direct_rates(slopes)[0] < 0


def test_garbled_or_short_slopes_fail(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1)
    text = path.read_text()
    path.write_text(text.replace("vsp moved", "vsp shifted"))
    with pytest.raises(MeasurementError):
        jitter.read_slopes(path)
    path.write_text("\n".join(text.splitlines()[:3]) + "\n")
    with pytest.raises(MeasurementError):
        jitter.read_slopes(path)
    with pytest.raises(MeasurementError):
        jitter.read_slopes(tmp_path / "none.txt")


def test_gates_that_did_not_move_apart_fail(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1, moved_n=(0.6e-3, 0.6e-3), moved_p=(0.6e-3, 0.6e-3))
    with pytest.raises(MeasurementError):
        jitter.direct_rates(jitter.read_slopes(path))


def write_run(path, frequency, vsn, vsp, stop=6e-9, step=2.5e-12):
    """wrdata of a slope run: n0 a sine about mid-rail, vsn with a ripple at the
    ring's frequency, vsp flat."""
    time = np.arange(0, stop + step / 2, step)
    n0 = 0.35 + 0.35 * np.sin(2 * math.pi * frequency * time)
    gate_n = vsn + 1e-4 * np.sin(2 * math.pi * frequency * time)
    gate_p = vsp + 0 * time
    path.write_text("".join(f"{t:.9e} {a:.9e} {b:.12e} {c:.12e}\n" for t, a, b, c in zip(time, n0, gate_n, gate_p)))
    return path


def test_slope_run_of_known_frequency_and_levels(tmp_path):
    path = write_run(tmp_path / "run.txt", 4.01e9, 0.388, 0.285)
    frequency, vsn, vsp = jitter.slope_run(path, 0.7, 2e-9, 6e-9)
    assert frequency == pytest.approx(4.01e9, rel=1e-5)
    assert vsn == pytest.approx(0.388, abs=3e-6)
    assert vsp == pytest.approx(0.285, abs=1e-9)


@pytest.mark.parametrize("faster", ["vsn", "vsp"])
def test_slope_runs_give_the_rates_of_their_gates(tmp_path, faster):
    # the faster run's gate has the negative rate, whichever gate it is
    base = jitter.slope_run(write_run(tmp_path / "base.txt", 4.0e9, 0.388, 0.285), 0.7, 2e-9, 6e-9)
    runs = {}
    expected = {}
    for gate, moved in (("vsn", (0.3884, 0.285)), ("vsp", (0.388, 0.2854))):
        frequency = 4.004e9 if gate == faster else 3.996e9
        runs[gate] = jitter.slope_run(write_run(tmp_path / f"{gate}.txt", frequency, *moved), 0.7, 2e-9, 6e-9)
        expected[gate] = -math.log(frequency / 4.0e9) / 0.4e-3
    path = tmp_path / "slopes.txt"
    jitter.write_slopes(path, base, runs["vsn"], runs["vsp"])
    rates = jitter.direct_rates(jitter.read_slopes(path))
    assert rates == pytest.approx((expected["vsn"], expected["vsp"]), rel=2e-3)
    assert (rates[0] < 0) == (faster == "vsn")


def test_short_or_garbled_slope_run_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 4.0e9, 0.388, 0.285, stop=5e-9)
    with pytest.raises(MeasurementError):
        jitter.slope_run(path, 0.7, 2e-9, 6e-9)
    path.write_text(path.read_text().replace("e-09 ", "e-09 x", 1))
    with pytest.raises(MeasurementError):
        jitter.slope_run(path, 0.7, 2e-9, 5e-9)
    with pytest.raises(MeasurementError):
        jitter.slope_run(tmp_path / "none.txt", 0.7, 2e-9, 6e-9)


def test_slope_run_without_oscillation_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 0.5e9, 0.388, 0.285)
    with pytest.raises(MeasurementError):
        jitter.slope_run(path, 0.7, 2e-9, 6e-9)


def test_sources_fall_in_their_groups():
    assert jitter.source_group("ring nstarven") == "ring"
    assert jitter.source_group("bias n.xbias.ncore") == "bias_core"
    assert jitter.source_group("bias n.xbias.ndiode") == "bias_output"
    assert jitter.source_group("bias n.xidac.nbase") == "idac_base"
    assert jitter.source_group("bias n.xidac.nsum") == "idac_sum"
    assert jitter.source_group("bias n.xidac.nbit5") == "idac_units"
    assert jitter.source_group("bias n.xidac.nvspdiode") == "ring_diodes"
    assert jitter.source_group("bias n.xidac.nvspfeed") == "idac_feeds"
    assert jitter.source_group("bias n.xload3.nstarvep") == "still_loads"


def test_reference_frequency_is_nominal_and_checked():
    class Curve:
        reference_period = 4.0000001e-9

    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 3.9999999e-9
    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 4.006e-9
    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 5e-9
    with pytest.raises(MeasurementError):
        jitter.reference_frequency(Curve)


def locked_inputs(tmp_path, limit, frequencies):
    offset = np.linspace(-60.0, 60.0, 241)
    correction = np.where(offset >= 0, np.minimum(0.35 * offset, limit), np.maximum(0.35 * offset, -limit))
    curve = {"corner": "tt", "made_by": "test", "reference_period_s": 4e-9, "ring_period_s": 2.5e-10,
             "offset_ps": offset.tolist(), "correction_ps": correction.tolist(), "beta_late": 0.35, "beta_early": 0.35,
             "hold_late_pct": 100 * limit * 1e-12 / 4e-9, "hold_early_pct": 100 * limit * 1e-12 / 4e-9,
             "tdz_ps": 15.0, "window_offset_ps": 0.0}
    (tmp_path / "curve.json").write_text(json.dumps(curve))
    points = [{"range": 1, "band": 3, "code": code, "frequency_hz": value} for code, value in frequencies.items()]
    (tmp_path / "tuning.json").write_text(json.dumps({"points": points}))
    options = argparse.Namespace(correction=tmp_path / "curve.json", tuning=tmp_path / "tuning.json", preset=[1, 3, 30])
    offsets = np.logspace(3, 8.2, 400)
    total = 1e-9 / offsets ** 2
    return options, offsets, total


def test_locked_steps_at_the_held_code_when_the_preset_is_not_held(tmp_path):
    # 25 ps holds 0.625 %: the preset at +0.7 % is not held, and of codes 29 and 31 at -0.1
    # and +0.05 % the second is nearer the target
    frequencies = {29: 4.0e9 * 0.999, 30: 4.0e9 * 1.007, 31: 4.0e9 * 1.0005}
    options, offsets, total = locked_inputs(tmp_path, 25.0, frequencies)
    figures, _ = jitter.locked(options, offsets, total, 4.0e9 * 1.007, {"ring": total})
    assert figures["held_code"] == 31
    assert figures["preset_held"] == 0
    assert figures["frequency_error_pct"] == pytest.approx(0.05, abs=1e-6)


def test_locked_keeps_a_held_preset(tmp_path):
    frequencies = {29: 4.0e9 * 0.999, 30: 4.0e9 * 1.0002, 31: 4.0e9 * 1.0015}
    options, offsets, total = locked_inputs(tmp_path, 25.0, frequencies)
    figures, _ = jitter.locked(options, offsets, total, 4.0e9 * 1.0002, {"ring": total})
    assert figures["held_code"] == 30
    assert figures["preset_held"] == 1
    assert figures["bw_mhz"] == pytest.approx(-math.log(0.65) * 250 / (2 * math.pi), rel=0.02)


def test_locked_with_no_held_code_takes_the_slopes(tmp_path):
    frequencies = {30: 4.0e9 * 1.002, 31: 4.0e9 * 1.004}
    options, offsets, total = locked_inputs(tmp_path, 5.0, frequencies)
    figures, _ = jitter.locked(options, offsets, total, 4.0e9 * 1.002, {"ring": total})
    assert figures["preset_held"] == 0
    assert figures["beta_early"] == figures["beta_late"] == 0.35
