import math

import numpy as np
import pytest

from nukilcm import waveform


def square(time, frequency, delay=0.0):
    return np.where(np.mod((time - delay) * frequency, 1.0) < 0.5, 0.7, 0.0)


def test_crossings_of_a_ramp_sine():
    time = np.linspace(0, 1e-9, 20001)
    value = 0.35 + 0.35 * np.sin(2 * math.pi * 4e9 * time)
    rising = waveform.crossings(time, value, 0.35, rising=True)
    falling = waveform.crossings(time, value, 0.35, rising=False)
    assert np.allclose(rising[:3], [250e-12, 500e-12, 750e-12], atol=1e-15)
    assert np.allclose(falling[:3], [125e-12, 375e-12, 625e-12], atol=1e-15)


def test_lock_counts_and_offsets():
    reference = np.arange(21) * 4e-9
    clock = np.arange(1, 16 * 20) * 250e-12 + 7e-12
    figures = waveform.lock_figures(reference, clock, 16)
    assert figures["locked"] == 1
    assert figures["spread_ps"] == pytest.approx(0.0, abs=1e-6)
    assert np.allclose(figures["offsets"][1:], 7e-12)


def test_lock_rejects_a_wrong_count():
    reference = np.arange(21) * 4e-9
    clock = np.arange(1, 15 * 20) * (4e-9 / 15) + 7e-12
    assert waveform.lock_figures(reference, clock, 16)["locked"] == 0


def test_lock_rejects_a_drifting_phase():
    reference = np.arange(21) * 4e-9
    period = 250e-12 * (1 + 0.0005)
    clock = np.arange(1, 16 * 20) * period + 7e-12
    figures = waveform.lock_figures(reference, clock, 16)
    assert figures["locked"] == 0
    assert figures["spread_ps"] == pytest.approx(9 * 16 * 250e-3 * 0.0005 * 1e3, rel=0.05)


def test_lock_needs_enough_periods():
    with pytest.raises(waveform.MeasurementError):
        waveform.lock_figures(np.arange(5) * 4e-9, np.arange(80) * 250e-12, 16)


def phase_modulated(index, upper_only=None):
    carrier, offset = 4e9, 250e6
    time = np.linspace(0, 40e-9, 400001)
    signal = np.sin(2 * math.pi * carrier * time + index * np.sin(2 * math.pi * offset * time))
    if upper_only is not None:
        side = carrier + offset if upper_only else carrier - offset
        signal = np.sin(2 * math.pi * carrier * time) + 0.01 * np.sin(2 * math.pi * side * time)
    return time, signal


def test_spur_of_a_known_phase_modulation():
    time, signal = phase_modulated(0.02)
    spur = waveform.spur_dbc(time, signal, 0.0, 40e-9, 4e9, 250e6)
    assert spur == pytest.approx(20 * math.log10(0.01), abs=0.1)
    time, signal = phase_modulated(0.04)
    assert waveform.spur_dbc(time, signal, 0.0, 40e-9, 4e9, 250e6) == pytest.approx(spur + 6.02, abs=0.1)


@pytest.mark.parametrize("upper", [True, False])
def test_spur_takes_the_larger_sideband(upper):
    time, signal = phase_modulated(0.0, upper_only=upper)
    assert waveform.spur_dbc(time, signal, 0.0, 40e-9, 4e9, 250e6) == pytest.approx(-40.0, abs=0.1)


def test_spur_rejects_a_record_outside_the_waveform():
    time, signal = phase_modulated(0.02)
    with pytest.raises(waveform.MeasurementError):
        waveform.spur_dbc(time, signal, 0.0, 50e-9, 4e9, 250e6)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert waveform.average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3)


def tuning_table(ranges=(0, 1, 2, 3)):
    table = {}
    for range_ in ranges:
        for band in range(8):
            for code in (0, 32, 63):
                table[(range_, band, code)] = 2.9e9 * 1.15 ** range_ * 1.078 ** band * (1 + 0.0015 * code)
    return table


def test_tuning_figures_of_a_regular_table():
    figures = waveform.tuning_figures(tuning_table())
    assert figures["fmin_ghz"] == pytest.approx(2.9)
    assert figures["fmax_ghz"] == pytest.approx(2.9 * 1.15 ** 3 * 1.078 ** 7 * 1.0945, rel=1e-9)
    assert figures["lsb_max_pct"] == pytest.approx(0.15, rel=1e-6)
    assert figures["lsb_min_pct"] == pytest.approx(0.15 / 1.0945, rel=1e-6)
    assert figures["overlap_min_mhz"] == pytest.approx(2900 * (1.0945 - 1.078), rel=1e-6)
    assert figures["overlap_min_lsb"] == pytest.approx((1.0945 - 1.078) / 0.0015, rel=1e-6)
    assert figures["band_step_max_lsb"] == pytest.approx(0.078 * 1.048 / 0.0015, rel=1e-6)
    assert figures["band3_code32_ghz"] == pytest.approx(2.9 * 1.15 * 1.078 ** 3 * 1.048)
    assert figures["coverage_min"] == pytest.approx(1.078 ** 7 * 1.0945)
    assert figures["range_step_min"] == pytest.approx(1.15)
    assert figures["range_step_max"] == pytest.approx(1.15)
    assert figures["target_ranges"] == 2


def test_tuning_target_outside_every_range():
    table = {key: value * 1.25 for key, value in tuning_table().items()}
    assert waveform.tuning_figures(table)["target_ranges"] == 0


@pytest.mark.parametrize("range_", [0, 3])
@pytest.mark.parametrize("band", [1, 5])
def test_tuning_overlap_picks_the_worst_pair(range_, band):
    table = tuning_table()
    table[(range_, band, 0)] = table[(range_, band - 1, 63)] + 2e6
    figures = waveform.tuning_figures(table)
    assert figures["overlap_min_mhz"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["overlap_min_lsb"] < 0


@pytest.mark.parametrize("worst, other", [((1, 2), (3, 6)), ((3, 6), (1, 2))])
def test_tuning_lsb_picks_both_ends(worst, other):
    table = tuning_table()
    range_, band = worst
    table[(range_, band, 0)] = table[(range_, band, 32)] / (1 + 32 * 0.003)
    range_, band = other
    table[(range_, band, 63)] = table[(range_, band, 32)] / (1 - 31 * 0.0005)
    figures = waveform.tuning_figures(table)
    assert figures["lsb_max_pct"] == pytest.approx(0.3, rel=1e-9)
    assert figures["lsb_min_pct"] == pytest.approx(0.05, rel=1e-9)


def test_tuning_rejects_a_missing_entry():
    table = tuning_table()
    del table[(2, 4, 32)]
    with pytest.raises(waveform.MeasurementError):
        waveform.tuning_figures(table)
    with pytest.raises(waveform.MeasurementError):
        waveform.tuning_figures(tuning_table(ranges=(0, 1, 3)))


def test_tuning_rejects_a_bad_frequency():
    table = tuning_table()
    table[(0, 0, 0)] = float("nan")
    with pytest.raises(waveform.MeasurementError):
        waveform.tuning_figures(table)


def test_read_table_of_two_vectors(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n2e-12 1.7 2e-12 2.7\n")
    table = waveform.read_table(path, ["a", "b"])
    assert list(table["b"]) == [2, 2.5, 2.7]


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(tmp_path / "absent.txt", ["a"])


def test_read_table_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(path, ["a"])
    path.write_text("0 1\n1e-12\n2e-12 3\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_table(path, ["a"])


def test_lock_phase_near_the_reference_edge_does_not_wrap():
    reference = np.arange(21) * 4e-9
    jitter = np.tile([0.5e-12, -0.5e-12], 160)[: 16 * 20 - 1]
    clock = np.arange(1, 16 * 20) * 250e-12 + 0.2e-12 + jitter
    figures = waveform.lock_figures(reference, clock, 16)
    assert figures["locked"] == 1
    assert figures["spread_ps"] < 1.1


@pytest.mark.parametrize("steps", [(1.10, 1.20, 1.15), (1.15, 1.20, 1.10)])
def test_tuning_range_steps_pick_both_ends(steps):
    table = tuning_table(ranges=(0,))
    scale = 1.0
    for range_, step in enumerate(steps, start=1):
        scale *= step
        for band in range(8):
            for code in (0, 32, 63):
                table[(range_, band, code)] = table[(0, band, code)] * scale
    figures = waveform.tuning_figures(table)
    assert figures["range_step_max"] == pytest.approx(1.20, rel=1e-9)
    assert figures["range_step_min"] == pytest.approx(1.10, rel=1e-9)


@pytest.mark.parametrize("narrow", [0, 3])
def test_tuning_coverage_picks_the_narrowest_range(narrow):
    table = tuning_table()
    table[(narrow, 7, 63)] /= 1.01
    figures = waveform.tuning_figures(table)
    assert figures["coverage_min"] == pytest.approx(1.078 ** 7 * 1.0945 / 1.01, rel=1e-9)


def test_read_lines_keeps_every_line(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text("first\n\nthird\n")
    assert waveform.read_lines(path) == ["first", "", "third"]


def test_read_lines_of_a_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError, match="cannot read"):
        waveform.read_lines(tmp_path / "missing.txt")
