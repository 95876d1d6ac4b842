import json

import numpy as np
import pytest

from nukilcm import correction
from nukilcm.waveform import MeasurementError

VDD = 0.7
RATIO = 16
REFERENCE = 4e-9
EDGE = 10e-12
REST = -15e-12
TAP_DELAY = 17e-12
EARLY_CLOCK = 30e-12
WINDOW = 26e-12


def known_curve(offset):
    """Slope 0.35 up to a plateau of 10.5 ps on the late side, slope 0.30 up to
    12 ps on the early side."""
    if offset >= 0:
        return 0.35 * min(offset, 30e-12)
    return 0.30 * max(offset, -40e-12)


def square(times, rises, falls):
    points = sorted([(t, 0.0) for t in rises] + [(t + EDGE, VDD) for t in rises]
                    + [(t, VDD) for t in falls] + [(t + EDGE, 0.0) for t in falls])
    edge_times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    return np.interp(times, edge_times, levels, left=0.0)


def synthetic_record(step, error=0.0005, periods=16, step_period=3, curve=known_curve, first=3e-9, errors=None,
                     step_until=None):
    """Waveforms of a ring that takes curve(offset) of correction each period, with
    the reference moved by step from step_period on. error is the ring's
    frequency error, positive for a fast ring. errors, if given, sets each
    reference interval instead, for a ring at zero error."""
    ring = REFERENCE / (RATIO * (1 + error))
    until = periods if step_until is None else step_until
    references = [first + k * REFERENCE + (step if step_period <= k < until else 0.0) for k in range(periods)]
    if errors is not None:
        ring = REFERENCE / RATIO
        references = list(first + np.concatenate([[0.0], np.cumsum(RATIO * ring * (1 + np.array(errors)))]))
    centres = [edge + EARLY_CLOCK + WINDOW / 2 for edge in references]
    # the ring's rising edges, anchored on the first window at the zero-error rest point
    anchor = centres[0] + REST
    edges = []
    start = anchor - ring * np.ceil((anchor - 0.2e-9) / ring)
    pulse_times = [centre + 130e-12 for centre in centres]
    t = start
    for pulse in pulse_times + [references[-1] + REFERENCE]:
        while t < pulse:
            edges.append(t)
            t += ring
        if pulse in pulse_times:
            centre = centres[pulse_times.index(pulse)]
            nearest = t - ring * round((t - centre) / ring)
            t -= curve(nearest - centre - REST)
    time = np.arange(0.0, references[-1] + 2e-9, 1e-12)
    half = ring / 2
    table = {
        "time": time,
        "ref": square(time, references, [r + REFERENCE / 2 for r in references]),
        "n4": square(time, edges, [e + half for e in edges]),
        "tap4": square(time, [e + TAP_DELAY for e in edges], [e + TAP_DELAY + half for e in edges]),
        "sclk_e": square(time, [r + EARLY_CLOCK for r in references], [r + EARLY_CLOCK + 1e-9 for r in references]),
        "sclk_l": square(time, [r + EARLY_CLOCK + WINDOW for r in references],
                         [r + EARLY_CLOCK + WINDOW + 1e-9 for r in references]),
    }
    # edges of the square wave are placed EDGE before their mid-rail crossing
    for name in ("ref", "n4", "tap4", "sclk_e", "sclk_l"):
        table[name] = np.interp(time + EDGE / 2, time, table[name])
    return table


@pytest.fixture(scope="module")
def records():
    return synthetic_record(-100e-12), synthetic_record(100e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_curve_of_a_known_record(records, order):
    curve = correction.correction_curve([records[i] for i in order], VDD, RATIO, "tt")
    assert curve["beta_late"] == pytest.approx(0.35, abs=0.01)
    assert curve["beta_early"] == pytest.approx(0.30, abs=0.01)
    assert curve["hold_late_pct"] == pytest.approx(100 * 10.5e-12 / REFERENCE, rel=0.02)
    assert curve["hold_early_pct"] == pytest.approx(100 * 12e-12 / REFERENCE, rel=0.02)
    assert curve["tdz_ps"] == pytest.approx(13.0, abs=0.05)
    assert curve["window_offset_ps"] == pytest.approx(-(REST + TAP_DELAY) * 1e12, abs=0.2)
    assert curve["rest_after_reference_ps"] == pytest.approx((EARLY_CLOCK + WINDOW / 2 + REST) * 1e12, abs=0.2)
    assert curve["frequency_error_pct"] == pytest.approx(0.05, abs=0.002)
    assert curve["reference_period_s"] == pytest.approx(REFERENCE, rel=1e-6)
    assert curve["ring_period_s"] == pytest.approx(REFERENCE / (RATIO * 1.0005), rel=1e-6)
    assert curve["offset_ps"] == sorted(curve["offset_ps"])
    assert min(curve["offset_ps"]) < -90 and max(curve["offset_ps"]) > 90
    offsets = np.array(curve["offset_ps"]) * 1e-12
    expected = np.array([known_curve(x) for x in offsets]) * 1e12
    assert np.allclose(curve["correction_ps"], expected, atol=0.3)


def test_rest_after_reference_within_one_ring_period():
    delays = np.array([43e-12, 44e-12, 42e-12])
    assert correction.rest_after_reference(delays, -15e-12, 250e-12) == pytest.approx(28e-12)
    assert correction.rest_after_reference(delays, -60e-12, 250e-12) == pytest.approx(233e-12)
    assert correction.rest_after_reference(delays, 240e-12, 250e-12) == pytest.approx(33e-12)
    with pytest.raises(MeasurementError):
        correction.rest_after_reference(np.array([]), 0.0, 250e-12)


def test_correction_has_the_sign_of_the_offset(records):
    curve = correction.correction_curve(list(records), VDD, RATIO, "tt")
    for offset, value in zip(curve["offset_ps"], curve["correction_ps"]):
        if abs(offset) > 1:
            assert np.sign(value) == np.sign(offset)


def test_twice_the_slope_reads_twice_the_beta():
    def doubled(offset):
        return float(np.clip(0.7 * offset, -20e-12, 20e-12))
    records = [synthetic_record(-100e-12, curve=doubled), synthetic_record(100e-12, curve=doubled)]
    curve = correction.correction_curve(records, VDD, RATIO, "tt")
    assert curve["beta_late"] == pytest.approx(0.7, abs=0.02)
    assert curve["beta_early"] == pytest.approx(0.7, abs=0.02)
    assert curve["hold_late_pct"] == pytest.approx(0.5, rel=0.02)


def test_a_slipped_cycle_fails():
    def weak(offset):
        return 0.02 * offset
    record = synthetic_record(-120e-12, error=-0.004, curve=weak)
    with pytest.raises(MeasurementError):
        correction.correction_curve([record], VDD, RATIO, "tt")


def test_a_weak_injector_gives_a_short_curve():
    def weak(offset):
        return 0.1 * offset
    records = [synthetic_record(-18e-12, curve=weak), synthetic_record(40e-12, curve=weak)]
    curve = correction.correction_curve(records, VDD, RATIO, "tt")
    assert curve["beta_late"] == pytest.approx(0.1, abs=0.01)
    assert curve["beta_early"] == pytest.approx(0.1, abs=0.01)
    assert curve["short_late"] and not curve["short_early"]
    swapped = [synthetic_record(-40e-12, curve=weak), synthetic_record(12e-12, curve=weak)]
    curve = correction.correction_curve(swapped, VDD, RATIO, "tt")
    assert curve["short_early"] and not curve["short_late"]


def test_full_curve_is_not_short(records):
    curve = correction.correction_curve(list(records), VDD, RATIO, "tt")
    assert not curve["short_late"] and not curve["short_early"]


def test_a_side_under_the_least_reach_fails():
    def weak(offset):
        return 0.1 * offset
    records = [synthetic_record(-6e-12, curve=weak), synthetic_record(40e-12, curve=weak)]
    with pytest.raises(MeasurementError):
        correction.correction_curve(records, VDD, RATIO, "tt")


def test_a_record_of_one_sign_fails(records):
    with pytest.raises(MeasurementError):
        correction.correction_curve([records[0]], VDD, RATIO, "tt")


def write_record(path, table, names):
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for row in zip(table["time"], *[table[name] for name in names]):
            stream.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_command_writes_the_contract(records, tmp_path, capsys):
    names = ["ref", "n4", "tap4", "sclk_e", "sclk_l"]
    paths = []
    for index, table in enumerate(records):
        path = tmp_path / f"record{index}.data"
        write_record(path, table, names)
        paths.append(str(path))
    output = tmp_path / "curve.json"
    correction.main(paths + ["--vdd", "0.7", "--corner", "tt", "--output", str(output)])
    curve = json.loads(output.read_text())
    for key in ("corner", "made_by", "reference_period_s", "ring_period_s", "offset_ps", "correction_ps",
                "beta_late", "beta_early", "hold_late_pct", "hold_early_pct", "tdz_ps", "window_offset_ps"):
        assert key in curve
    assert len(curve["offset_ps"]) == len(curve["correction_ps"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["beta_late"]) == pytest.approx(0.35, abs=0.01)
    assert float(printed["beta_early"]) == pytest.approx(0.30, abs=0.01)
    assert float(printed["hold_early_pct"]) == pytest.approx(0.30, rel=0.02)
    assert float(printed["tdz_ps"]) == pytest.approx(13.0, abs=0.05)


def test_missing_column_fails(records, tmp_path):
    path = tmp_path / "record.data"
    write_record(path, records[0], ["ref", "n4", "sclk_e", "sclk_l"])
    with pytest.raises(MeasurementError):
        correction.read_named_table(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "record.data"
    path.write_text("time ref n4 tap4 sclk_e sclk_l\n0 0 0 0 0 0\n1e-12 0 0.7 x 0 0\n2e-12 0 0 0 0 0\n3e-12 0 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        correction.read_named_table(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        correction.read_named_table(str(tmp_path / "absent.data"))


def constant(error, count=24):
    return [error] * count


@pytest.mark.parametrize("error, status", [(-0.0020, "held"), (0.0025, "held"), (-0.0030, "moving"), (-0.0060, "slipped")])
def test_hold_status_of_constant_errors(error, status):
    record = synthetic_record(0.0, errors=constant(error))
    measured, found = correction.hold_status(record, VDD, RATIO)
    assert measured == pytest.approx(100 * error, abs=1e-4)
    assert found == status


@pytest.mark.parametrize("reverse", [False, True])
def test_hold_range_takes_the_last_error_held_on_each_side(reverse):
    results = [(-0.20, "held"), (-0.25, "held"), (-0.30, "moving"), (-0.35, "held"),
               (0.20, "held"), (0.30, "held"), (0.35, "slipped")]
    if reverse:
        results.reverse()
    ranges = correction.hold_range(results)
    assert ranges["late"] == (0.25, True)
    assert ranges["early"] == (0.30, True)


def test_hold_range_needs_both_sides():
    with pytest.raises(MeasurementError):
        correction.hold_range([(-0.2, "held"), (-0.3, "slipped")])


def test_hold_command_names_each_side(tmp_path, capsys):
    names = ["ref", "n4", "tap4", "sclk_e", "sclk_l"]
    paths = []
    for error in (-0.0020, -0.0030, 0.0020, 0.0025, 0.0035):
        path = tmp_path / f"hold{error:+.4f}.data"
        write_record(path, synthetic_record(0.0, errors=constant(error)), names)
        paths.append(str(path))
    correction.main(["hold", *paths, "--vdd", "0.7"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["hold_late_pct"]) == pytest.approx(0.20, abs=1e-3)
    assert float(printed["hold_early_pct"]) == pytest.approx(0.25, abs=1e-3)


def detector_bits(offset, late_from, early_to):
    return (offset < early_to).astype(float), (offset > late_from).astype(float)


@pytest.mark.parametrize("order", [1, -1])
def test_detector_window_of_known_outputs(order):
    offset = np.arange(-50, 51)[::order] * 1e-12
    early, late = detector_bits(offset, 13.2e-12, -17.2e-12)
    window = correction.detector_window(offset, early, late)
    assert window["detector_late_edge_ps"] == pytest.approx(13.5)
    assert window["detector_early_edge_ps"] == pytest.approx(-17.5)
    assert window["detector_tdz_ps"] == pytest.approx(15.5)
    assert window["detector_offset_ps"] == pytest.approx(-2.0)
    assert window["detector_both"] == 0


def test_detector_window_swapped_outputs_are_not_read():
    offset = np.arange(-50, 51) * 1e-12
    early, late = detector_bits(offset, 13.2e-12, -17.2e-12)
    assert correction.detector_window(offset, late, early) == {"detector_valid": 0}


def test_detector_window_needs_both_decisions():
    offset = np.arange(-50, 51) * 1e-12
    assert correction.detector_window(offset, np.zeros(offset.size), np.ones(offset.size)) == {"detector_valid": 0}


@pytest.mark.parametrize("beta", [0.05, 0.1])
def test_slope_of_a_weak_injector_without_points_near_zero(beta):
    offset = np.array([-60.0, -45.0, -30.0, 25.0, 40.0, 55.0]) * 1e-12
    assert correction.slope_through_zero(offset, beta * offset, 20e-12) == pytest.approx(beta)
    assert correction.slope_through_zero(offset, beta * offset, -20e-12) == pytest.approx(beta)


def test_slope_needs_points_of_its_sign():
    offset = np.array([-60.0, -45.0, -30.0]) * 1e-12
    with pytest.raises(MeasurementError):
        correction.slope_through_zero(offset, 0.3 * offset, 20e-12)


def test_detector_window_without_outputs_is_none():
    offset = np.arange(-5, 6) * 1e-12
    assert correction.detector_window(offset, np.full(11, np.nan), np.full(11, np.nan)) is None


def test_repeated_offsets_merge(records):
    curve = correction.correction_curve(list(records) + list(records), VDD, RATIO, "tt")
    assert np.all(np.diff(curve["offset_ps"]) > 0)
    single = correction.correction_curve(list(records), VDD, RATIO, "tt")
    assert curve["beta_late"] == pytest.approx(single["beta_late"])


def test_one_record_of_both_steps():
    record = synthetic_record(-100e-12, periods=30, step_until=16)
    curve = correction.correction_curve([record], VDD, RATIO, "tt")
    assert curve["beta_late"] == pytest.approx(0.35, abs=0.01)
    assert curve["beta_early"] == pytest.approx(0.30, abs=0.01)
    assert min(curve["offset_ps"]) < -90 and max(curve["offset_ps"]) > 90


@pytest.mark.parametrize("reverse", [False, True])
def test_tap_delay_of_the_periods_near_zero(reverse):
    offset = np.array([-40e-12, -3e-12, 2e-12, 5e-12, 30e-12])
    phase = np.zeros(5)
    tap_phase = np.array([30e-12, 16e-12, 17e-12, 18e-12, 40e-12])
    if reverse:
        offset, phase, tap_phase = offset[::-1], phase[::-1], tap_phase[::-1]
    assert correction.tap_delay(offset, tap_phase, phase) == pytest.approx(17e-12)


def test_tap_delay_of_a_weak_injector_takes_the_two_nearest():
    # no period within 10 ps of zero, the two nearest are -14 and +21 ps
    offset = np.array([-40e-12, -14e-12, 21e-12, 35e-12])
    phase = np.full(4, 5e-12)
    tap_phase = phase + np.array([20e-12, 16e-12, 18e-12, 30e-12])
    assert correction.tap_delay(offset, tap_phase, phase) == pytest.approx(17e-12)


def test_tap_delay_needs_two_periods():
    with pytest.raises(MeasurementError):
        correction.tap_delay(np.array([1e-12]), np.array([17e-12]), np.array([0.0]))
