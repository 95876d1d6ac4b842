import json
import math

import numpy as np
import pytest

from nukilcm import injection
from nukilcm.waveform import MeasurementError

REFERENCE_PERIOD = 4e-9


def curve_data(beta_late=0.35, beta_early=0.35, reach=60.0, limit=25.0):
    """A correction of slope beta on each side that levels off at limit ps."""
    offset = np.linspace(-reach, reach, 241)
    correction = np.where(offset >= 0, np.minimum(beta_late * offset, limit), np.maximum(beta_early * offset, -limit))
    return {
        "corner": "tt",
        "made_by": "test",
        "reference_period_s": REFERENCE_PERIOD,
        "ring_period_s": 2.5e-10,
        "offset_ps": offset.tolist(),
        "correction_ps": correction.tolist(),
        "beta_late": beta_late,
        "beta_early": beta_early,
        "hold_late_pct": 100 * limit * 1e-12 / REFERENCE_PERIOD,
        "hold_early_pct": 100 * limit * 1e-12 / REFERENCE_PERIOD,
        "tdz_ps": 15.0,
        "window_offset_ps": 0.5,
    }


def write_curve(folder, **settings):
    path = folder / "correction.json"
    path.write_text(json.dumps(curve_data(**settings)))
    return path


def test_bandwidth_of_a_known_beta():
    assert injection.bandwidth(0.35, 250e6) / 1e6 == pytest.approx(-math.log(0.65) * 250 / (2 * math.pi), rel=1e-12)
    assert injection.bandwidth(0.35, 250e6) / 1e6 == pytest.approx(17.14, abs=0.01)
    with pytest.raises(MeasurementError):
        injection.bandwidth(0.0, 250e6)


@pytest.mark.parametrize("beta", [0.2, 0.35, 0.5])
def test_step_of_a_linear_curve_recovers_its_slope(tmp_path, beta):
    curve = injection.read_curve(write_curve(tmp_path, beta_late=beta, beta_early=beta))
    for step in (20e-12, -20e-12):
        rest, offsets = injection.phase_step(curve, 0.0, step)
        assert rest == pytest.approx(0.0, abs=1e-16)
        assert offsets[0] == pytest.approx(-step)
        assert injection.step_beta(offsets) == pytest.approx(beta, rel=1e-9)


@pytest.mark.parametrize("late, early", [(0.30, 0.40), (0.40, 0.30)])
def test_each_step_sign_sees_its_own_side(tmp_path, late, early):
    curve = injection.read_curve(write_curve(tmp_path, beta_late=late, beta_early=early))
    # a reference that moves later leaves the ring's edge early
    _, later_reference = injection.phase_step(curve, 0.0, 20e-12)
    _, earlier_reference = injection.phase_step(curve, 0.0, -20e-12)
    assert later_reference[0] < 0 < earlier_reference[0]
    assert injection.step_beta(later_reference) == pytest.approx(early, rel=1e-9)
    assert injection.step_beta(earlier_reference) == pytest.approx(late, rel=1e-9)


def test_rest_point_of_a_frequency_error(tmp_path):
    curve = injection.read_curve(write_curve(tmp_path, beta_late=0.35, beta_early=0.35))
    # a slow ring (negative error) drifts late and rests where the correction cancels the drift
    error = -0.001
    assert injection.rest_point(curve, error) == pytest.approx(-error * REFERENCE_PERIOD / 0.35, rel=1e-9)
    with pytest.raises(MeasurementError):
        injection.rest_point(curve, -0.01)


def test_step_beyond_the_curve_fails(tmp_path):
    curve = injection.read_curve(write_curve(tmp_path, reach=15.0))
    with pytest.raises(MeasurementError):
        injection.phase_step(curve, 0.0, 20e-12)


@pytest.mark.parametrize("late, early", [(0.12, 0.08), (0.08, 0.12)])
def test_step_off_a_short_curve_takes_the_side_slope(tmp_path, late, early):
    # a weak injector's record reaches 15 ps, short of the 20 ps step
    curve = injection.read_curve(write_curve(tmp_path, beta_late=late, beta_early=early, reach=15.0))
    _, later_reference, on_curve = injection.step_response_beta(curve, 0.0, 20e-12)
    assert (later_reference, on_curve) == (early, False)
    _, earlier_reference, on_curve = injection.step_response_beta(curve, 0.0, -20e-12)
    assert (earlier_reference, on_curve) == (late, False)


def test_step_on_the_curve_is_iterated(tmp_path):
    # the curve's stated slopes differ from its points, so an iterated beta shows
    data = curve_data(beta_late=0.3, beta_early=0.3)
    data["beta_late"], data["beta_early"] = 0.9, 0.9
    path = tmp_path / "correction.json"
    path.write_text(json.dumps(data))
    curve = injection.read_curve(path)
    for step in (20e-12, -20e-12):
        rest, beta, on_curve = injection.step_response_beta(curve, 0.0, step)
        assert on_curve
        assert beta == pytest.approx(0.3, rel=1e-9)


def test_step_from_a_rest_outside_the_hold_range_fails(tmp_path):
    curve = injection.read_curve(write_curve(tmp_path, reach=15.0))
    with pytest.raises(MeasurementError):
        injection.step_response_beta(curve, -0.01, 20e-12)


@pytest.mark.parametrize("first, second", [(12e6, 17e6), (17e6, 12e6)])
def test_worse_bandwidth_in_both_orders(first, second):
    name, value = injection.worse_bandwidth({"early": first, "late": second})
    assert value == 12e6
    name, value = injection.worse_bandwidth({"early": first + 10e6, "late": second + 10e6})
    assert value == 27e6


def test_noise_steps_of_the_tracking_filter():
    assert injection.ftl_step_probability(10e-12, 1e-12) < 1e-100
    assert injection.ftl_step_probability(0.0, 1e-12) == 1.0
    # every cycle beyond the window with probability one half: P(sum of 32 >= 24)
    expected = sum(math.comb(32, k) for k in range(24, 33)) / 2**32
    assert injection.ftl_step_probability(1e-30, 1e-12) == pytest.approx(expected, rel=1e-6)


def test_resting_margin_of_known_step(tmp_path):
    curve = injection.read_curve(write_curve(tmp_path, beta_late=0.40, beta_early=0.32))
    # 0.1 % codes at beta 0.32 lie 12.5 ps apart at the detector
    assert injection.resting_margin(curve, 0.001) == pytest.approx(15e-12 - 6.25e-12, rel=1e-9)


def test_lsb_from_measured_codes():
    frequencies = {0: 3.8e9, 32: 4.0e9, 63: 4.2e9}
    assert injection.solve_lsb(frequencies, 32) == pytest.approx((0.2e9 / 31 + 0.2e9 / 32) / 2 / 4.0e9, rel=0.02)
    with pytest.raises(MeasurementError):
        injection.solve_lsb({32: 4e9}, 32)


@pytest.mark.parametrize(
    "damage",
    [
        lambda data: data.pop("beta_late"),
        lambda data: data.update(offset_ps=data["offset_ps"][::-1]),
        lambda data: data.update(correction_ps=data["correction_ps"][:-1]),
        lambda data: data.update(tdz_ps="wide"),
        lambda data: data.update(offset_ps=[x + 100 for x in data["offset_ps"]]),
    ],
    ids=["missing key", "descending", "short", "not a number", "one sign"],
)
def test_garbled_curve_fails(tmp_path, damage):
    data = curve_data()
    damage(data)
    path = tmp_path / "correction.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        injection.read_curve(path)


def test_missing_or_unreadable_curve_fails(tmp_path):
    with pytest.raises(MeasurementError):
        injection.read_curve(tmp_path / "correction.json")
    (tmp_path / "correction.json").write_text("{")
    with pytest.raises(MeasurementError):
        injection.read_curve(tmp_path / "correction.json")


def test_held_error_keeps_a_held_preset(tmp_path):
    # limit 25 ps holds 0.625 % either way
    curve = injection.read_curve(write_curve(tmp_path))
    assert injection.held_error(curve, {30: 0.004, 31: 0.0}, 30) == (30, 0.004)


@pytest.mark.parametrize("order", [(29, 30, 31), (31, 30, 29)])
def test_held_error_steps_to_the_held_code_nearest_zero(tmp_path, order):
    # limit 5 ps holds 0.125 %: the preset at +0.2 % is not held, and of -0.1 % and +0.05 % the second is nearer
    curve = injection.read_curve(write_curve(tmp_path, limit=5.0))
    errors = {29: -0.001, 30: 0.002, 31: 0.0005}
    assert injection.held_error(curve, {code: errors[code] for code in order}, 30) == (31, 0.0005)


def test_held_error_with_no_code_held(tmp_path):
    curve = injection.read_curve(write_curve(tmp_path, limit=5.0))
    assert injection.held_error(curve, {30: 0.002, 31: -0.003}, 30) is None
