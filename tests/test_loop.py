import math

import numpy as np
import pytest

from nukilcm import injection, loop
from nukilcm.waveform import MeasurementError


@pytest.mark.parametrize("size", [20e-12, -20e-12])
@pytest.mark.parametrize("beta", [0.25, 0.4])
def test_step_response_of_a_known_decay(size, beta):
    offsets = np.full(40, 100e-12)
    periods = np.arange(20)
    offsets[20:] = 100e-12 + size * (1 - beta) ** periods
    assert loop.step_response(offsets, 20) == pytest.approx(beta, abs=1e-3)


def synthetic_run(periods=24, offset=100e-12, stop=None):
    time = np.arange(0, periods * 4e-9 + 1e-9, 0.5e-12)
    reference = np.where(np.mod(time, 4e-9) < 2e-9, 0.7, 0.0)
    phase = np.where(np.mod(time - offset, 250e-12) < 125e-12, 0.7, 0.0)
    divider = np.where(np.mod(time - offset, 4e-9) < 2e-9, 0.7, 0.0)
    table = {
        "time": time,
        "ref": reference,
        "ph0": phase,
        "div": divider,
        "supply": np.full_like(time, -1e-3),
        "ring_supply": np.full_like(time, -0.5e-3),
        "early": np.zeros_like(time),
        "late": np.zeros_like(time),
    }
    return table, time[-1] if stop is None else stop


def test_loop_figures_of_a_locked_run():
    table, stop = synthetic_run()
    figures, _ = loop.loop_figures(table, 0.7, 16, 250e6, [], stop)
    assert figures["locked"] == 1
    assert figures["offset_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert figures["ring_power_mw"] == pytest.approx(0.35, rel=1e-3)
    assert figures["div_period_ns"] == pytest.approx(4.0, rel=1e-3)
    assert figures["spur_dbc"] < -60


def test_loop_figures_reject_a_run_that_stopped_early():
    table, stop = synthetic_run()
    with pytest.raises(MeasurementError):
        loop.loop_figures(table, 0.7, 16, 250e6, [], stop + 1e-9)


def flat_curve(beta=0.35, tdz=15e-12, window_offset=0.0):
    offsets = np.linspace(-100e-12, 100e-12, 41)
    return injection.CorrectionCurve(offsets, beta * offsets, 4e-9, 250e-12, beta, beta,
                                     0.875e-2 * 4e-9, 0.875e-2 * 4e-9, tdz, window_offset)


def test_resting_codes_of_a_known_window():
    # 0.1 % a code, beta 0.35, tdz 15 ps: a code rests inside while |e| < 0.13125 %
    frequencies = {code: 4.0e9 * (1 + 0.001 * (code - 30)) for code in range(25, 36)}
    assert loop.resting_codes(frequencies, 4.0e9, flat_curve()) == (31, 29, 30)


def test_resting_codes_follow_the_window_offset():
    # window centred 10 ps late: a slow ring, resting late, is held further
    frequencies = {code: 4.0e9 * (1 + 0.001 * (code - 30)) for code in range(25, 36)}
    assert loop.resting_codes(frequencies, 4.0e9, flat_curve(window_offset=10e-12)) == (30, 28, 30)
    assert loop.resting_codes(frequencies, 4.0e9, flat_curve(window_offset=-10e-12)) == (32, 30, 30)


def test_resting_codes_beside_a_window_off_centre():
    # window 20 ps late, tdz 15 ps: held from -0.0004375 to -0.0030625 of error
    frequencies = {code: 4.0e9 * (1 + 0.001 * (code - 30)) for code in range(25, 36)}
    assert loop.resting_codes(frequencies, 4.0e9, flat_curve(window_offset=20e-12)) == (29, 27, 29)


def test_resting_codes_fail_when_no_code_is_held():
    frequencies = {10: 4.0e9 * 1.002, 11: 4.0e9 * 1.004}
    with pytest.raises(MeasurementError):
        loop.resting_codes(frequencies, 4.0e9, flat_curve())


@pytest.mark.parametrize("beta_loop", [0.2, 0.35])
def test_agreement_of_a_known_decay(beta_loop):
    curve = flat_curve(beta=0.35)
    offsets = np.full(40, 100e-12)
    offsets[20:] = 100e-12 - 20e-12 * (1 - beta_loop) ** np.arange(20)
    figures = loop.agreement(offsets, [("up", 20, 20e-12)], curve, 0.0, 250e6)
    expected = math.log(1 - beta_loop) / math.log(1 - 0.35)
    assert figures["bw_model_up_mhz"] == pytest.approx(-math.log(0.65) * 250 / (2 * math.pi), rel=1e-3)
    assert figures["bw_err_pct"] == pytest.approx(100 * abs(expected - 1), abs=0.2)


def test_agreement_takes_the_worse_step_in_either_order():
    curve = flat_curve(beta=0.35)
    offsets = np.full(60, 100e-12)
    offsets[20:35] = 100e-12 - 20e-12 * 0.65 ** np.arange(15)
    offsets[35:] = 100e-12 + 20e-12 * 0.8 ** np.arange(25)
    forward = loop.agreement(offsets, [("up", 20, 20e-12), ("down", 35, -20e-12)], curve, 0.0, 250e6)
    backward = loop.agreement(offsets, [("down", 35, -20e-12), ("up", 20, 20e-12)], curve, 0.0, 250e6)
    assert forward["bw_err_pct"] == backward["bw_err_pct"] > 40


def test_rest_figures_of_a_locked_run():
    table, stop = synthetic_run()
    figures = loop.rest_figures(table, 0.7, 16, 250e6, stop)
    assert figures["locked"] == 1
    assert figures["detector_reads"] == 0
    assert figures["spur_dbc"] < -60


def test_rest_figures_count_the_late_reads():
    table, stop = synthetic_run()
    # late high around the middle of every period, where the detector is read
    table["late"] = np.where((np.mod(table["time"], 4e-9) > 1e-9) & (np.mod(table["time"], 4e-9) < 3e-9), 0.7, 0.0)
    figures = loop.rest_figures(table, 0.7, 16, 250e6, stop)
    assert figures["detector_reads"] == 10
    assert figures["held"] == 0


def test_rest_figures_hold_a_code_that_reads_in_under_three_quarters():
    table, stop = synthetic_run()
    # late read in 7 of the last 10 periods, which start at 56 to 92 ns, under the
    # filter's 24 of 32
    late = np.zeros_like(table["time"])
    for edge in np.arange(68, 93, 4) * 1e-9:
        late[(table["time"] > edge + 1e-9) & (table["time"] < edge + 3e-9)] = 0.7
    table["late"] = late
    figures = loop.rest_figures(table, 0.7, 16, 250e6, stop)
    assert figures["detector_reads"] == 7
    assert figures["held"] == 1


def test_worst_spur_takes_the_held_codes_in_either_order():
    held = {"spur_dbc": -33.0, "held": 1}
    left = {"spur_dbc": -25.0, "held": 0}
    assert loop.worst_spur(-36.0, [held, left]) == -33.0
    assert loop.worst_spur(-36.0, [left, held]) == -33.0
    assert loop.worst_spur(-31.0, [left, held]) == -31.0
    assert loop.worst_spur(-36.0, [{"spur_dbc": -29.0, "held": 1}, held]) == -29.0


def test_main_fails_on_a_missing_curve(tmp_path):
    with pytest.raises(MeasurementError):
        loop.main(["resting", str(tmp_path / "log"), "--correction", str(tmp_path / "none.json"),
                   "--range", "1", "--band", "3", "--code", "30", "--target", "4e9"])


def test_tracking_share_is_read_from_the_filter():
    assert loop.tracking_share() == 24 / 32


def test_tracking_share_from_other_parameters(tmp_path):
    path = tmp_path / "filter.sv"
    path.write_text("module f #(\n  parameter int WINDOW = 64,\n  parameter int THRESHOLD = 40\n) ();\nendmodule\n")
    assert loop.tracking_share(path) == 40 / 64


def test_tracking_share_of_a_garbled_filter_fails(tmp_path):
    path = tmp_path / "filter.sv"
    path.write_text("module f #(parameter int WINDOW = 32) ();\nendmodule\n")
    with pytest.raises(MeasurementError):
        loop.tracking_share(path)
    with pytest.raises(MeasurementError):
        loop.tracking_share(tmp_path / "none.sv")
