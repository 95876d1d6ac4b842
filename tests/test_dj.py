import math

import numpy as np
import pytest

from nukilcm import dj
from nukilcm.waveform import MeasurementError

VDD = 0.7
PERIOD = 250e-12
REFERENCE = 16 * PERIOD
TONE = 20e6
AMPLITUDE = 1e-3
TONE_START = 10e-9
# one period of the tone, 12.5 reference periods
WINDOW = (30e-9, 80e-9)
STOP = 82e-9


def modulated_edges(period, deviation, offset=0.0, first=0.0, stop=STOP, pattern=None):
    """Edges of a train of the given period moved by deviation(t), solved by
    iteration since the deviation is read at the edge's own time, and by
    pattern[k] at cycle k of every reference period."""
    ideal = first + offset + period * np.arange(int((stop - first) / period) + 2)
    if pattern is not None:
        ideal += np.resize(pattern, len(ideal))
    edges = ideal.copy()
    for _ in range(5):
        edges = ideal + deviation(edges)
    return edges[edges < stop]


def tone_deviation(size, phase=0.0):
    """Deviation of size peak after the tone starts, none before."""
    def deviation(time):
        after = time >= TONE_START
        return np.where(after, size * np.cos(2 * math.pi * TONE * (time - TONE_START) + phase), size)
    return deviation


def free_deviation_of(sensitivity):
    """Edge deviation of a free ring whose fractional frequency follows
    sensitivity times the supply's fractional sine."""
    size = sensitivity * AMPLITUDE / VDD / (2 * math.pi * TONE)
    return tone_deviation(size)


def waveform(time, edges, falling=False):
    """sin(2 pi psi) about vdd/2 whose crossings of vdd/2 in one direction fall on the
    given edges."""
    psi = np.interp(time, edges, np.arange(len(edges)), left=np.nan)
    before = time < edges[0]
    psi[before] = (time[before] - edges[0]) / (edges[1] - edges[0])
    sign = -1 if falling else 1
    return VDD / 2 + sign * VDD / 2 * np.sin(2 * math.pi * psi)


def table_of(edges_by_phase, step=5e-12, supply=True, n0_falls=None):
    """Phase waveforms whose rising crossings of vdd/2 fall on the given edges, the
    ring supply with the tone from TONE_START and, where given, n0 falling on n0_falls."""
    time = np.arange(0, STOP + step / 2, step)
    table = {"time": time}
    for name, edges in edges_by_phase.items():
        table[name] = waveform(time, edges)
    ring = np.full_like(time, VDD)
    if supply:
        after = time >= TONE_START
        ring[after] += AMPLITUDE * np.sin(2 * math.pi * TONE * (time[after] - TONE_START))
    table["vring"] = ring
    if n0_falls is not None:
        table["n0"] = waveform(time, n0_falls, falling=True)
    return table


def injection_pattern(size):
    """The cycle after the injection early by size, the rest late by size / 15."""
    pattern = np.full(16, size / 15)
    pattern[1] = -size
    return pattern


def locked_table(sizes, period=PERIOD, pattern=None, settling=None):
    def deviation_of(size):
        tone = tone_deviation(size)
        if settling is None:
            return tone
        return lambda time: tone(time) + settling(time)
    edges = {name: modulated_edges(period, deviation_of(size), offset=(17 + 50 * k) * 1e-12, pattern=pattern)
             for k, (name, size) in enumerate(zip(dj.PHASES, sizes))}
    return table_of(edges)


def locked(table):
    return dj.locked_figures(table, VDD, REFERENCE, 16, WINDOW, TONE, TONE_START, AMPLITUDE)


def write_record(path, table, columns=dj.COLUMNS):
    values = []
    for name in columns:
        values += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(values), fmt="%.12e")


def test_locked_peak_to_peak_of_a_known_tone():
    # a tone of 3 ps peak gives 6 ps peak to peak over one period
    figures = locked(locked_table([3e-12] * 5))
    assert figures["pp_ps"] == pytest.approx(6.0, rel=0.01)
    assert figures["total_pp_ps"] == pytest.approx(6.0, rel=0.01)
    assert abs(figures["drift_ps"]) < 0.01
    assert abs(figures["period_error_max_pct"]) < 1e-3


def test_locked_leaves_out_the_reference_pattern():
    # 8 ps early on one cycle a period and a tone of 3 ps peak, over 12.5 reference periods
    pattern = injection_pattern(8e-12)
    quiet = locked(locked_table([0.0] * 5, pattern=pattern))
    assert quiet["pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert quiet["pattern_pp_ps"] == pytest.approx(8 * 16 / 15, rel=0.01)
    toned = locked(locked_table([3e-12] * 5, pattern=pattern))
    assert toned["pp_ps"] == pytest.approx(6.0, rel=0.01)
    assert toned["pattern_pp_ps"] == pytest.approx(8 * 16 / 15, rel=0.01)
    assert toned["total_pp_ps"] > 8 * 16 / 15 + 1


def test_pattern_over_whole_periods_of_both_is_each_cycles_mean():
    rng = np.random.default_rng(1)
    deviation = rng.normal(size=400)
    time = 130e-9 + PERIOD * np.arange(400)
    mean, rest = dj.reference_pattern(deviation, 16)
    fitted, fitted_rest = dj.reference_pattern(deviation, 16, time, TONE, 0.0)
    assert np.allclose(fitted, mean - np.mean(mean))
    assert dj.peak_to_peak(fitted_rest) == pytest.approx(dj.peak_to_peak(rest))


def test_pattern_needs_whole_reference_periods_or_a_tone():
    with pytest.raises(MeasurementError, match="whole reference periods"):
        dj.reference_pattern(np.zeros(40), 16)
    with pytest.raises(MeasurementError, match="time of every edge"):
        dj.reference_pattern(np.zeros(40), 16, np.zeros(39), TONE)


def test_locked_picks_the_worst_phase_in_either_order():
    rising = locked(locked_table([1e-12, 2e-12, 3e-12, 4e-12, 5e-12]))
    falling = locked(locked_table([5e-12, 4e-12, 3e-12, 2e-12, 1e-12]))
    assert rising["pp_ps"] == pytest.approx(10.0, rel=0.01)
    assert rising["pp_phase"] == 4
    assert falling["pp_ps"] == pytest.approx(10.0, rel=0.01)
    assert falling["pp_phase"] == 0


def test_worst_phase_in_either_order():
    assert dj.worst_phase({"ph0": 1.0, "ph1": 2.0}) == ("ph1", 2.0)
    assert dj.worst_phase({"ph0": 2.0, "ph1": 1.0}) == ("ph0", 2.0)


def test_unlocked_train_fails():
    # a ring 0.1 % slow drifts by 50 ps over the window and is not locked
    with pytest.raises(MeasurementError, match="not locked"):
        locked(locked_table([3e-12] * 5, period=PERIOD * 1.001))


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_an_unsettled_window(sign):
    # 4 ps at the window's start, falling by a third each reference period, either way
    def settling(time):
        return sign * 4e-12 * (2 / 3) ** ((time - WINDOW[0]) / REFERENCE)
    assert sign * locked(locked_table([3e-12] * 5, settling=settling))["drift_ps"] < -1.0


def settled_from(size, first=12e-9):
    """Offset of size at the first reference edge, falling by a third each period."""
    def settling(time):
        return np.where(time < first, size, size * (2 / 3) ** ((time - first) / REFERENCE))
    return settling


@pytest.mark.parametrize("sign", [1, -1])
def test_start_error_of_a_ring_started_off_its_rest(sign):
    # 3 ps off at the first edge gives a mean of 2.34 ps over 0.5 to 4.5 ns after it
    table = locked_table([0.0] * 5, settling=settled_from(sign * 3e-12))
    figures = dj.locked_figures(table, VDD, REFERENCE, 16, WINDOW, TONE, TONE_START, AMPLITUDE, first_edge=12e-9)
    expected = 3 * np.mean((2 / 3) ** ((0.5 + PERIOD * 1e9 * np.arange(16)) / 4))
    assert figures["start_error_ps"] == pytest.approx(sign * expected, abs=0.15)
    with pytest.raises(MeasurementError, match="not settled"):
        dj.locked_figures(table, VDD, REFERENCE, 16, WINDOW, TONE, TONE_START, AMPLITUDE, first_edge=12e-9,
                          start_limit=2e-12)


def test_start_error_of_a_ring_started_at_rest():
    # the tone's 1 ps is 0.84 ps at 14.5 ns
    table = locked_table([1e-12] * 5, settling=settled_from(0.0))
    figures = dj.locked_figures(table, VDD, REFERENCE, 16, WINDOW, TONE, TONE_START, AMPLITUDE, first_edge=12e-9,
                                start_limit=2e-12)
    size = np.cos(2 * math.pi * TONE * (14.5e-9 - TONE_START))
    assert figures["start_error_ps"] == pytest.approx(size, abs=0.1)
    assert figures["pp_ps"] == pytest.approx(2.0, rel=0.01)


def test_start_needs_a_period_before_the_window():
    with pytest.raises(MeasurementError, match="no whole period"):
        dj.locked_figures(locked_table([3e-12] * 5), VDD, REFERENCE, 16, WINDOW, TONE, TONE_START, AMPLITUDE,
                          first_edge=26e-9)


def test_locked_run_without_the_tone_fails():
    table = locked_table([3e-12] * 5)
    table["vring"][:] = VDD
    with pytest.raises(MeasurementError, match="ring supply"):
        locked(table)


def test_locked_window_of_part_of_a_tone_period_fails():
    with pytest.raises(MeasurementError, match="whole number"):
        dj.locked_figures(locked_table([3e-12] * 5), VDD, REFERENCE, 16, (30e-9, 70e-9), TONE, TONE_START,
                          AMPLITUDE)


@pytest.mark.parametrize("sensitivity", [0.4, -0.25])
def test_free_sensitivity_and_sign(sensitivity):
    # a ring 1 % slow, 0.4 of the supply's fractional change gives 9.1 ps peak to peak
    period = PERIOD * 1.01
    edges = {name: modulated_edges(period, free_deviation_of(sensitivity), offset=50e-12 * k)
             for k, name in enumerate(dj.PHASES)}
    figures = dj.free_figures(table_of(edges), VDD, WINDOW, TONE, TONE_START, AMPLITUDE, PERIOD)
    size = abs(sensitivity) * AMPLITUDE / VDD / (2 * math.pi * TONE)
    assert figures["supply_sensitivity"] == pytest.approx(sensitivity, rel=0.01)
    assert math.cos(math.radians(figures["supply_phase_deg"])) == pytest.approx(math.copysign(1, sensitivity), abs=1e-3)
    assert figures["free_pp_ps"] == pytest.approx(2 * size * 1e12, rel=0.02)
    assert figures["free_frequency_ghz"] == pytest.approx(1e-9 / period, rel=1e-5)


def test_free_sensitivity_lagging_the_supply():
    # a fractional frequency 30 degrees behind the supply
    size = 0.4 * AMPLITUDE / VDD / (2 * math.pi * TONE)
    edges = {name: modulated_edges(PERIOD, tone_deviation(size, phase=-math.radians(30)), offset=50e-12 * k)
             for k, name in enumerate(dj.PHASES)}
    figures = dj.free_figures(table_of(edges), VDD, WINDOW, TONE, TONE_START, AMPLITUDE, PERIOD)
    assert figures["supply_sensitivity"] == pytest.approx(0.4, rel=0.01)
    assert figures["supply_phase_deg"] == pytest.approx(-30, abs=1)
    assert figures["free_pp_ps"] == pytest.approx(2 * size * 1e12, rel=0.02)


def placement_tables(period, delay):
    """A free run whose n0 falls at 100 ps and every period after, and a pulse
    timing run whose fastb falls through vdd/2 delay after the reference rises at 0.2 ns."""
    falls = 100e-12 + period * np.arange(int(STOP / period) + 1)
    edges = {name: modulated_edges(period, lambda time: 0.0 * time, offset=50e-12 * k)
             for k, name in enumerate(dj.PHASES)}
    free = table_of(edges, n0_falls=falls)
    time = np.arange(0, 0.6e-9, 1e-12)
    pulse = {"time": time, "ref_pad": np.interp(time, [0.2e-9, 0.25e-9], [0, VDD]),
             "fastb": np.interp(time, [0.2e-9 + delay - 50e-12, 0.2e-9 + delay + 50e-12], [VDD, 0]),
             "vring": np.full_like(time, VDD)}
    return free, pulse


def place(free, pulse, lead=20e-12, earliest=1e-9):
    return dj.first_reference(free, pulse, VDD, REFERENCE, 16, 0.2e-9, lead, 0.25, earliest, WINDOW, TONE,
                              TONE_START)


def test_first_reference_on_frequency():
    # n0 falls at 1.35 ns, fastb crosses 150 ps after the rise and n0 rests 20 ps after it
    figures = place(*placement_tables(PERIOD, 150e-12))
    assert figures["pulse_delay_ps"] == pytest.approx(150.0, abs=0.01)
    assert figures["free_drift_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["first_rise"] == pytest.approx(1.35e-9 - 170e-12, abs=0.01e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_reference_follows_the_drift(sign):
    # a ring 0.05 % slow drifts by 2 ps a reference period and rests 8 ps later at beta 0.25
    period = PERIOD * (1 + sign * 5e-4)
    figures = place(*placement_tables(period, 150e-12))
    assert figures["free_drift_ps"] == pytest.approx(sign * 2.0, rel=1e-3)
    falls = 100e-12 + period * np.arange(40)
    expected = falls - 170e-12 - sign * 8e-12
    assert figures["first_rise"] == pytest.approx(expected[expected >= 1e-9][0], abs=0.01e-12)


def test_first_reference_needs_one_pulse():
    free, pulse = placement_tables(PERIOD, 150e-12)
    pulse["fastb"][:] = VDD
    with pytest.raises(MeasurementError, match="0 pulses"):
        place(free, pulse)


def test_record_through_main(tmp_path, capsys):
    path = tmp_path / "locked.txt"
    write_record(path, locked_table([2e-12, 3e-12, 2e-12, 2e-12, 2e-12]))
    dj.main(["locked", str(path), "--vdd", str(VDD), "--window", *map(str, WINDOW),
             "--tone-start", str(TONE_START)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pp_ps"]) == pytest.approx(6.0, rel=0.01)
    assert float(lines["pp_phase"]) == 1


def test_placement_through_main(tmp_path, capsys):
    free, pulse = placement_tables(PERIOD, 150e-12)
    write_record(tmp_path / "free.txt", free, dj.COLUMNS + ["n0"])
    write_record(tmp_path / "pulse.txt", pulse, dj.PULSE_COLUMNS)
    dj.main(["place", str(tmp_path / "free.txt"), "--pulse", str(tmp_path / "pulse.txt"), "--vdd", str(VDD),
             "--window", *map(str, WINDOW), "--tone-start", str(TONE_START), "--pulse-rise", "0.2e-9",
             "--lead", "20e-12", "--beta", "0.25", "--earliest", "1e-9"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["first_rise"]) == pytest.approx(1.18e-9, abs=0.01e-12)
    with pytest.raises(MeasurementError, match="--pulse"):
        dj.main(["place", str(tmp_path / "free.txt"), "--vdd", str(VDD), "--window", *map(str, WINDOW)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dj.main(["free", str(tmp_path / "none.txt"), "--vdd", str(VDD), "--window", *map(str, WINDOW),
                 "--tone-start", str(TONE_START)])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1 0 0.1 0 0.1 0 0.1 0 0.1 0 0.7\n1e-12 0.2 1e-12 x 1e-12 0.2 1e-12 0.2 1e-12 0.2 1e-12 0.7\n")
    with pytest.raises(MeasurementError):
        dj.main(["locked", str(path), "--vdd", str(VDD), "--window", *map(str, WINDOW),
                 "--tone-start", str(TONE_START)])


def test_short_record_fails(tmp_path):
    # a run that stopped before the window's end
    table = locked_table([3e-12] * 5)
    keep = table["time"] < 70e-9
    path = tmp_path / "short.txt"
    write_record(path, {name: values[keep] for name, values in table.items()})
    with pytest.raises(MeasurementError, match="does not cover"):
        dj.main(["locked", str(path), "--vdd", str(VDD), "--window", *map(str, WINDOW),
                 "--tone-start", str(TONE_START)])


def test_missing_edge_fails():
    edges = modulated_edges(PERIOD, tone_deviation(0.0))
    edges = np.delete(edges, len(edges) // 2)
    with pytest.raises(MeasurementError, match="interval"):
        dj.window_edges(edges, 0, STOP, PERIOD, "ph0")
