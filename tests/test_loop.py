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
    for index in range(1, 5):
        table[f"ph{index}"] = np.where(np.mod(time - offset - index * 50e-12, 250e-12) < 125e-12, 0.7, 0.0)
    return table, time[-1] if stop is None else stop


def stepped_run(offsets, periods=13, ring=250e-12, extra=None):
    """A run whose ring edges sit offsets[k] after reference edge k, 16 a period,
    or 17 in period extra. Edges are 2 ps ramps, so that crossings fall on them."""
    table, _ = synthetic_run(periods)
    time = table["time"]
    edges = []
    for k in range(periods):
        count, spacing = (17, 230e-12) if k == extra else (16, ring)
        edges.extend(0.9e-9 + k * 4e-9 + offsets[k] + np.arange(count) * spacing)
    points, values = [0.0], [0.0]
    for edge in edges:
        points += [edge - 1e-12, edge + 1e-12, edge + 100e-12, edge + 102e-12]
        values += [0.0, 0.7, 0.7, 0.0]
    for index in range(5):
        table[f"ph{index}"] = np.interp(time, np.array(points) + index * ring / 5, values)
    table["ref"] = np.interp(time, [0.0] + [0.9e-9 + k * 4e-9 + d for k in range(periods + 1) for d in (-1e-12, 1e-12, 2e-9, 2.002e-9)],
                             [0.0] + [0.0, 0.7, 0.7, 0.0] * (periods + 1))
    return table, time[-1]


@pytest.mark.parametrize("size", [20e-12, -20e-12])
def test_step_run_of_a_known_decay(size):
    # reference moved later by size at edge 6: the edge leads by size, then returns at 0.3 a period
    offsets = np.full(14, 100e-12)
    offsets[6:] = 100e-12 - size * 0.7 ** np.arange(8)
    table, stop = stepped_run(offsets)
    figures, lock = loop.step_run_figures(table, 0.7, 16, 250e6, 6, stop)
    assert figures["beta"] == pytest.approx(0.3, abs=2e-3)
    assert figures["cycles"] == 1
    assert figures["corrected"] == 1
    assert figures["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert figures["spur_dbc"] < -60
    assert lock["offsets"][6] == pytest.approx(100e-12 - size, abs=1e-12)


def test_two_steps_in_one_run():
    # reference later by 20 ps at edge 3 and back at edge 9, taken back at 0.3 and 0.4
    offsets = np.full(17, 100e-12)
    offsets[3:9] = 100e-12 - 20e-12 * 0.7 ** np.arange(6)
    offsets[9:] = 100e-12 + (offsets[8] + 20e-12 - 100e-12) * 0.6 ** np.arange(8)
    table, stop = stepped_run(offsets, periods=16)
    up, _ = loop.step_run_figures(table, 0.7, 16, 250e6, 3, stop, quiet_to=3)
    down, _ = loop.step_run_figures(table, 0.7, 16, 250e6, 9, stop, quiet_to=3)
    assert up["beta"] == pytest.approx(0.3, abs=2e-3)
    assert down["beta"] == pytest.approx(0.4, abs=2e-3)
    assert up["spur_dbc"] == down["spur_dbc"] < -60
    with pytest.raises(MeasurementError):
        loop.step_run_figures(table, 0.7, 16, 250e6, 3, stop, quiet_to=9)


def test_step_run_moving_away_is_not_corrected():
    offsets = np.full(14, 100e-12)
    offsets[6:] = 100e-12 - 10e-12 * 1.3 ** np.arange(8)
    table, stop = stepped_run(offsets)
    figures, _ = loop.step_run_figures(table, 0.7, 16, 250e6, 6, stop)
    assert figures["beta"] < 0
    assert figures["corrected"] == 0


def test_step_run_with_a_slipped_cycle_is_not_corrected():
    offsets = np.full(14, 100e-12)
    offsets[6:] = 100e-12 - 20e-12 * 0.7 ** np.arange(8)
    table, stop = stepped_run(offsets, extra=3)
    figures, _ = loop.step_run_figures(table, 0.7, 16, 250e6, 6, stop)
    assert figures["cycles"] == 0
    assert figures["corrected"] == 0


def test_step_run_that_stopped_early_fails():
    table, stop = stepped_run(np.full(14, 100e-12))
    with pytest.raises(MeasurementError):
        loop.step_run_figures(table, 0.7, 16, 250e6, 6, stop + 1e-9)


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


@pytest.mark.parametrize("codes", [range(30, 36), range(25, 32)])
def test_resting_codes_fail_when_the_held_run_reaches_a_measured_end(codes):
    # codes 29 to 31 are held, and one side's neighbour was not measured
    frequencies = {code: 4.0e9 * (1 + 0.001 * (code - 30)) for code in codes}
    with pytest.raises(MeasurementError, match="is needed"):
        loop.resting_codes(frequencies, 4.0e9, flat_curve())


def test_resting_codes_stop_at_the_dac_ends():
    # codes 0 to 4 are held, and there is no code below 0 to measure
    frequencies = {code: 4.0e9 * (1 + 0.0004 * (code - 1)) for code in range(0, 8)}
    assert loop.resting_codes(frequencies, 4.0e9, flat_curve()) == (4, 0, 1)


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


def test_rest_figures_judge_a_short_window():
    # late read in the last 2 of 4 periods is held, in 3 of 4 is not
    for reads, held in ((2, 1), (3, 0)):
        table, stop = synthetic_run(periods=8)
        late = np.zeros_like(table["time"])
        for edge in np.arange(28 - 4 * (reads - 1), 29, 4) * 1e-9:
            late[(table["time"] > edge + 1e-9) & (table["time"] < edge + 3e-9)] = 0.7
        table["late"] = late
        figures = loop.rest_figures(table, 0.7, 16, 250e6, stop, window=4)
        assert figures["detector_reads"] == reads
        assert figures["held"] == held
        assert figures["locked"] == 1


def test_rest_figures_of_a_run_shorter_than_its_window_fail():
    table, stop = synthetic_run(periods=4)
    with pytest.raises(MeasurementError):
        loop.rest_figures(table, 0.7, 16, 250e6, stop, window=4)


def test_rest_figures_name_the_side_that_reads():
    table, stop = synthetic_run()
    table["early"] = np.where((np.mod(table["time"], 4e-9) > 1e-9) & (np.mod(table["time"], 4e-9) < 3e-9), 0.7, 0.0)
    figures = loop.rest_figures(table, 0.7, 16, 250e6, stop)
    assert (figures["reads_early"], figures["reads_late"], figures["held"]) == (1, 0, 0)
    table["late"], table["early"] = table["early"], table["late"]
    figures = loop.rest_figures(table, 0.7, 16, 250e6, stop)
    assert (figures["reads_early"], figures["reads_late"], figures["held"]) == (0, 1, 0)


def test_rest_figures_reading_both_ways_fail():
    table, stop = synthetic_run()
    table["early"] = np.where((np.mod(table["time"], 4e-9) > 1e-9) & (np.mod(table["time"], 4e-9) < 3e-9), 0.7, 0.0)
    table["late"] = table["early"].copy()
    with pytest.raises(MeasurementError):
        loop.rest_figures(table, 0.7, 16, 250e6, stop)


def reading(side, spur=-40.0):
    return {"reads_early": int(side == "early"), "reads_late": int(side == "late"),
            "held": int(side == "held"), "spur_dbc": spur}


def test_codes_beyond_step_out_until_both_sides_read():
    # the curve held 45 and 46. 46 reads early, 45 rests, so 44 is next
    rests = {45: reading("held"), 46: reading("early")}
    assert loop.codes_beyond(rests) == [44]
    rests[44] = reading("held")
    assert loop.codes_beyond(rests) == [43]
    rests[43] = reading("late")
    assert loop.codes_beyond(rests) == []
    # both curve codes rest: both sides are run next
    assert loop.codes_beyond({29: reading("held"), 30: reading("held")}) == [31, 28]


def test_codes_beyond_stop_at_the_dac_ends():
    assert loop.codes_beyond({0: reading("held"), 1: reading("early")}) == []
    assert loop.codes_beyond({62: reading("late"), 63: reading("held")}) == []


def test_codes_beyond_fail_on_a_gap_or_no_run():
    with pytest.raises(MeasurementError):
        loop.codes_beyond({44: reading("late"), 46: reading("early")})
    with pytest.raises(MeasurementError):
        loop.codes_beyond({})


def test_resting_span_lies_between_the_reading_codes():
    rests = {43: reading("late"), 44: reading("held"), 45: reading("held"), 46: reading("early")}
    assert loop.resting_span(rests) == [44, 45]
    # a code below the late one, run before the span closed, is left out
    rests = {28: reading("late"), 29: reading("late"), 30: reading("held"), 31: reading("early")}
    assert loop.resting_span(rests) == [30]


def test_resting_span_with_no_code_between_takes_both():
    assert loop.resting_span({45: reading("late"), 46: reading("early")}) == [45, 46]


def test_resting_span_reaches_the_dac_end():
    assert loop.resting_span({0: reading("held"), 1: reading("held"), 2: reading("early")}) == [0, 1]


def test_resting_span_fails_open_or_crossed():
    with pytest.raises(MeasurementError):
        loop.resting_span({45: reading("held"), 46: reading("early")})
    with pytest.raises(MeasurementError):
        loop.resting_span({44: reading("early"), 45: reading("late")})


def test_worst_rest_takes_the_worst_code_in_either_order():
    rests = {44: reading("held", -27.5), 45: reading("held", -33.0)}
    assert loop.worst_rest(rests, [44, 45]) == (44, -27.5)
    assert loop.worst_rest(rests, [45, 44]) == (44, -27.5)
    rests = {44: reading("held", -33.0), 45: reading("held", -27.5)}
    assert loop.worst_rest(rests, [44, 45]) == (45, -27.5)
    # a reading code outside the span does not count
    rests[46] = reading("early", -20.0)
    assert loop.worst_rest(rests, [44, 45]) == (45, -27.5)


def test_worst_rest_without_a_run_fails():
    with pytest.raises(MeasurementError):
        loop.worst_rest({44: reading("held")}, [44, 45])
    with pytest.raises(MeasurementError):
        loop.worst_rest({44: reading("held")}, [])


def write_run(path, table):
    """An ngspice wrdata record: a time column before each vector."""
    columns = []
    for name in loop.COLUMNS:
        columns.extend([table["time"], table[name]])
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def test_read_rests_are_named_by_code(tmp_path):
    table, stop = synthetic_run(periods=8)
    write_run(tmp_path / "rest_44.txt", table)
    rests, decks = loop.read_rests([f"44:{tmp_path}/rest_44.txt:{stop}"], 0.7, 16, 250e6, 3)
    assert list(rests) == [44] and decks == {44: "rest_44.sp"}
    assert rests[44]["held"] == 1
    for items in ([f"low:{tmp_path}/rest_44.txt:{stop}"],
                  [f"44:{tmp_path}/rest_44.txt:{stop}", f"44:{tmp_path}/rest_44.txt:{stop}"],
                  [f"45:{tmp_path}/none.txt:{stop}"]):
        with pytest.raises(MeasurementError):
            loop.read_rests(items, 0.7, 16, 250e6, 3)


def test_deck_of_a_record():
    assert loop.deck_of("/run/spec/loop/tt/rest_low.txt") == "rest_low.sp"


def test_rest_offset_follows_the_frequency():
    # beta 0.35 on a 250 ps ring: 0.1 % fast drifts 4 ps a period and rests 11.43 ps early
    curve = flat_curve()
    assert loop.rest_offset(curve, 1.001, 4.0e9) == pytest.approx(-4e-12 / 0.35, rel=1e-3)
    assert loop.rest_offset(curve, 0.999, 4.0e9) == pytest.approx(4e-12 / 0.35, rel=1e-3)


def test_parse_run_reads_from_the_right():
    assert loop.parse_run("up:/a:b/step.txt:6:2e-11", 4, "step run") == ("up", "/a:b/step.txt", [6.0, 2e-11])
    with pytest.raises(MeasurementError):
        loop.parse_run("up:/a/step.txt:six:2e-11", 4, "step run")
    with pytest.raises(MeasurementError):
        loop.parse_run("up:6:2e-11", 4, "step run")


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


def test_settle_locks_a_held_code():
    result, offsets = loop.settle(flat_curve(), {30: 4.0e9}, 4.0e9, 30, 50e-12, window=32, threshold=24)
    assert result["locked"] == 1
    assert result["code"] == 30
    # the +20 ps step at period 16 leaves the edge 20 ps early
    assert offsets[16] - offsets[15] == pytest.approx(-20e-12, abs=0.5e-12)


@pytest.mark.parametrize("code, final", [(30, 31), (32, 31)])
def test_settle_steps_the_code_towards_the_target(code, final):
    # 0.3 % from the target rests 34 ps off centre, past tdz, and reads one way every period
    frequencies = {30: 4.0e9 * 0.997, 31: 4.0e9, 32: 4.0e9 * 1.003}
    result, _ = loop.settle(flat_curve(), frequencies, 4.0e9, code, 0.0, periods=60, steps=(), window=32, threshold=24)
    assert result["code"] == final
    assert result["locked"] == 1


def test_settle_beyond_the_hold_range_is_not_locked():
    # 1 % drifts 40 ps a period, past the flat curve's 35 ps
    result, _ = loop.settle(flat_curve(), {30: 4.0e9 * 1.01}, 4.0e9, 30, 0.0, window=32, threshold=24)
    assert result["locked"] == 0


def displaced_run(moves, periods=6, ring=250e-12):
    """Locked phases of 2 ps ramps, 50 ps apart, whose first cycle of every
    reference period is moved by moves {phase: s}, late positive."""
    time = np.arange(0, periods * 4e-9 + 1e-9, 0.5e-12)
    table = {"time": time}
    for index in range(5):
        name = f"ph{index}"
        points, values = [-1e-9], [0.0]
        for cycle in range(-1, 16 * periods + 3):
            edge = 0.1e-9 + cycle * ring + index * ring / 5 + (moves.get(name, 0.0) if cycle % 16 == 0 else 0.0)
            points += [edge - 1e-12, edge + 1e-12, edge + 100e-12, edge + 102e-12]
            values += [0.0, 0.7, 0.7, 0.0]
        table[name] = np.interp(time, points, values)
    return table


def test_phase_figures_of_evenly_spaced_phases():
    figures = loop.phase_figures(displaced_run({}), 0.7, 16, 0.05e-9, 4.05e-9 + 3 * 4e-9, 4)
    for name in loop.PHASES:
        assert figures[f"displacement_{name}_ps"] < 0.05
        assert figures[f"spur_{name}_dbc"] < -60
    assert abs(figures["interval_error_ps"]) < 0.05


def test_phase_figures_read_a_displaced_phase():
    # ph3 6 ps early once a period: the interval into it shorter by 6/16 ps
    figures = loop.phase_figures(displaced_run({"ph3": -6e-12}), 0.7, 16, 0.05e-9, 16.05e-9, 4)
    assert figures["displacement_ph3_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures["displacement_ph0_ps"] < 0.05
    assert figures["interval_error_ps"] == pytest.approx(-6.0 / 16, abs=0.02)
    assert figures["interval_worst"] in (2, 3)
    assert figures["spur_phase"] == 3
    assert figures["spur_dbc"] == figures["spur_ph3_dbc"]
    assert figures["spur_dbc"] > figures["spur_ph0_dbc"] + 20


@pytest.mark.parametrize("moves, worst", [({"ph1": -3e-12, "ph3": -6e-12}, 3), ({"ph1": -6e-12, "ph3": -3e-12}, 1)])
def test_phase_figures_take_the_worst_phase_in_either_order(moves, worst):
    figures = loop.phase_figures(displaced_run(moves), 0.7, 16, 0.05e-9, 16.05e-9, 4)
    assert figures["spur_phase"] == worst
    assert figures["spur_dbc"] == max(figures[f"spur_{name}_dbc"] for name in loop.PHASES)
    assert figures[f"displacement_ph{worst}_ps"] == pytest.approx(6.0, abs=0.1)


def test_phase_figures_of_a_late_phase_read_a_long_interval():
    figures = loop.phase_figures(displaced_run({"ph2": 4e-12}), 0.7, 16, 0.05e-9, 16.05e-9, 4)
    assert figures["interval_error_ps"] == pytest.approx(4.0 / 16, abs=0.02)
    assert figures["interval_worst"] in (1, 2)


def test_phase_figures_without_a_phase_fail():
    table = displaced_run({})
    del table["ph4"]
    with pytest.raises(MeasurementError):
        loop.phase_figures(table, 0.7, 16, 0.05e-9, 16.05e-9, 4)


def test_locked_phase_figures_take_the_largest_in_either_order():
    small = {f"displacement_{name}_ps": 1.0 for name in loop.PHASES} | {"interval_error_ps": 0.2}
    large = {f"displacement_{name}_ps": 5.0 for name in loop.PHASES} | {"interval_error_ps": -0.4}
    for runs in ([small, large], [large, small]):
        figures = loop.locked_phase_figures(runs)
        assert figures["locked_displacement_ph3_ps"] == 5.0
        assert figures["locked_interval_error_ps"] == -0.4


def test_locked_phase_figures_of_an_unlocked_run_are_nan():
    locked = {f"displacement_{name}_ps": 1.0 for name in loop.PHASES} | {"interval_error_ps": 0.2}
    unlocked = {f"displacement_{name}_ps": math.nan for name in loop.PHASES} | {"interval_error_ps": math.nan}
    for runs in ([locked, unlocked], [unlocked, locked]):
        figures = loop.locked_phase_figures(runs)
        assert math.isnan(figures["locked_interval_error_ps"])
        assert math.isnan(figures["locked_displacement_ph0_ps"])
    with pytest.raises(MeasurementError):
        loop.locked_phase_figures([])


def test_phase_figures_of_a_run_not_settled_give_spurs_alone():
    figures = loop.phase_figures(displaced_run({"ph3": -6e-12}), 0.7, 16, 0.05e-9, 16.05e-9, 4, settled=False)
    assert figures["spur_phase"] == 3
    assert math.isnan(figures["displacement_ph3_ps"])
    assert math.isnan(figures["interval_error_ps"])


def test_rest_next_prints_each_side_and_the_codes_beyond(tmp_path, capsys):
    table, stop = synthetic_run(periods=8)
    write_run(tmp_path / "rest_44.txt", table)
    loop.main(["rest_next", "--vdd", "0.7", "--rest", f"44:{tmp_path}/rest_44.txt:{stop}", "--rest-window", "3"])
    assert capsys.readouterr().out.splitlines() == ["rest_44_reads = held", "rest_next = 45 43"]
    table["late"] = np.where((np.mod(table["time"], 4e-9) > 1e-9) & (np.mod(table["time"], 4e-9) < 3e-9), 0.7, 0.0)
    write_run(tmp_path / "rest_43.txt", table)
    table["late"], table["early"] = table["early"], table["late"]
    write_run(tmp_path / "rest_45.txt", table)
    loop.main(["rest_next", "--vdd", "0.7", "--rest-window", "3"]
              + [f"--rest={code}:{tmp_path}/rest_{code}.txt:{stop}" for code in (45, 44, 43)])
    assert capsys.readouterr().out.splitlines() == [
        "rest_43_reads = late", "rest_44_reads = held", "rest_45_reads = early", "rest_next ="]
