import math

import numpy as np
import pytest

from nukilcm import dj
from nukilcm.waveform import MeasurementError

VDD = 0.7
PERIOD = 250e-12
TONE = 20e6
AMPLITUDE = 1e-3
TONE_START = 60e-9
QUIET = (10e-9, 50e-9)
WINDOW = (70e-9, 170e-9)
# centred a whole tone period after the tone starts, where a cosine deviation is even
# and a fitted line takes none of it
FREE_WINDOW = (60e-9, 160e-9)
STOP = 172e-9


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


def table_of(edges_by_phase, step=5e-12, supply=True):
    """Phase waveforms sin(2 pi psi) whose rising crossings of vdd/2 fall on the
    given edges, and the ring supply with the tone from TONE_START."""
    time = np.arange(0, STOP + step / 2, step)
    table = {"time": time}
    for name, edges in edges_by_phase.items():
        psi = np.interp(time, edges, np.arange(len(edges)), left=np.nan)
        before = time < edges[0]
        psi[before] = (time[before] - edges[0]) / (edges[1] - edges[0])
        table[name] = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * psi)
    ring = np.full_like(time, VDD)
    if supply:
        after = time >= TONE_START
        ring[after] += AMPLITUDE * np.sin(2 * math.pi * TONE * (time[after] - TONE_START))
    table["vring"] = ring
    return table


def injection_pattern(size):
    """The cycle after the injection early by size, the rest late by size / 15."""
    pattern = np.full(16, size / 15)
    pattern[1] = -size
    return pattern


def locked_table(sizes, period=PERIOD, pattern=None):
    edges = {name: modulated_edges(period, tone_deviation(size), offset=(17 + 50 * k) * 1e-12, pattern=pattern)
             for k, (name, size) in enumerate(zip(dj.PHASES, sizes))}
    return table_of(edges)


def write_record(path, table):
    columns = []
    for name in dj.COLUMNS:
        columns += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_locked_peak_to_peak_of_a_known_tone():
    # a tone of 3 ps peak gives 6 ps peak to peak, the settled train before it none
    figures = dj.locked_figures(locked_table([3e-12] * 5), VDD, 16 * PERIOD, 16, QUIET, WINDOW, TONE, TONE_START,
                                AMPLITUDE)
    assert figures["pp_ps"] == pytest.approx(6.0, rel=0.01)
    assert figures["quiet_pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert abs(figures["period_error_max_pct"]) < 1e-3


def test_locked_leaves_out_the_reference_pattern():
    # 8 ps early on one cycle a period, and a tone of 3 ps peak
    pattern = injection_pattern(8e-12)
    quiet = dj.locked_figures(locked_table([0.0] * 5, pattern=pattern), VDD, 16 * PERIOD, 16, QUIET, WINDOW, TONE,
                              TONE_START, AMPLITUDE, quiet_limit=0.1e-12)
    assert quiet["pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert quiet["quiet_pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert quiet["pattern_pp_ps"] == pytest.approx(8 * 16 / 15, rel=0.01)
    assert quiet["total_pp_ps"] == pytest.approx(8 * 16 / 15, rel=0.01)
    toned = dj.locked_figures(locked_table([3e-12] * 5, pattern=pattern), VDD, 16 * PERIOD, 16, QUIET, WINDOW, TONE,
                              TONE_START, AMPLITUDE)
    assert toned["pp_ps"] == pytest.approx(6.0, rel=0.01)
    assert toned["total_pp_ps"] > 8 * 16 / 15 + 1


def test_pattern_needs_whole_reference_periods():
    with pytest.raises(MeasurementError, match="whole reference periods"):
        dj.reference_pattern(np.zeros(40), 16)


def test_locked_picks_the_worst_phase_in_either_order():
    rising = dj.locked_figures(locked_table([1e-12, 2e-12, 3e-12, 4e-12, 5e-12]), VDD, 16 * PERIOD, 16, QUIET,
                               WINDOW, TONE, TONE_START, AMPLITUDE)
    falling = dj.locked_figures(locked_table([5e-12, 4e-12, 3e-12, 2e-12, 1e-12]), VDD, 16 * PERIOD, 16, QUIET,
                                WINDOW, TONE, TONE_START, AMPLITUDE)
    assert rising["pp_ps"] == pytest.approx(10.0, rel=0.01)
    assert rising["pp_phase"] == 4
    assert falling["pp_ps"] == pytest.approx(10.0, rel=0.01)
    assert falling["pp_phase"] == 0


def test_worst_phase_in_either_order():
    assert dj.worst_phase({"ph0": 1.0, "ph1": 2.0}) == ("ph1", 2.0)
    assert dj.worst_phase({"ph0": 2.0, "ph1": 1.0}) == ("ph0", 2.0)


def test_unlocked_train_fails():
    # a ring 0.1 % slow drifts by 100 ps over the window and is not locked
    with pytest.raises(MeasurementError, match="not locked"):
        dj.locked_figures(locked_table([3e-12] * 5, period=PERIOD * 1.001), VDD, 16 * PERIOD, 16, QUIET, WINDOW,
                          TONE, TONE_START, AMPLITUDE)


def test_quiet_limit_catches_an_unsettled_run():
    def settling(time):
        return 5e-12 * np.exp(-time / 20e-9)
    edges = {name: modulated_edges(PERIOD, settling) for name in dj.PHASES}
    with pytest.raises(MeasurementError, match="not settled"):
        dj.locked_figures(table_of(edges), VDD, 16 * PERIOD, 16, QUIET, WINDOW, TONE, TONE_START, AMPLITUDE,
                          quiet_limit=1e-12)


def test_locked_run_without_the_tone_fails():
    table = locked_table([3e-12] * 5)
    table["vring"][:] = VDD
    with pytest.raises(MeasurementError, match="ring supply"):
        dj.locked_figures(table, VDD, 16 * PERIOD, 16, QUIET, WINDOW, TONE, TONE_START, AMPLITUDE)


@pytest.mark.parametrize("sensitivity", [0.4, -0.25])
def test_free_sensitivity_and_sign(sensitivity):
    # a ring 1 % slow, 0.4 of the supply's fractional change gives 9.1 ps peak to peak
    period = PERIOD * 1.01
    edges = {name: modulated_edges(period, free_deviation_of(sensitivity), offset=50e-12 * k)
             for k, name in enumerate(dj.PHASES)}
    figures = dj.free_figures(table_of(edges), VDD, FREE_WINDOW, TONE, TONE_START, AMPLITUDE, PERIOD)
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


def test_record_through_main(tmp_path, capsys):
    path = tmp_path / "locked.txt"
    write_record(path, locked_table([2e-12, 3e-12, 2e-12, 2e-12, 2e-12]))
    dj.main(["locked", str(path), "--vdd", str(VDD), "--quiet", *map(str, QUIET), "--window", *map(str, WINDOW),
             "--tone-start", str(TONE_START)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pp_ps"]) == pytest.approx(6.0, rel=0.01)
    assert float(lines["pp_phase"]) == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dj.main(["free", str(tmp_path / "none.txt"), "--vdd", str(VDD), "--window", *map(str, WINDOW),
                 "--tone-start", str(TONE_START)])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1 0 0.1 0 0.1 0 0.1 0 0.1 0 0.7\n1e-12 0.2 1e-12 x 1e-12 0.2 1e-12 0.2 1e-12 0.2 1e-12 0.7\n")
    with pytest.raises(MeasurementError):
        dj.main(["free", str(path), "--vdd", str(VDD), "--window", *map(str, WINDOW), "--tone-start", str(TONE_START)])


def test_short_record_fails(tmp_path):
    # a run that stopped before the window's end
    table = locked_table([3e-12] * 5)
    keep = table["time"] < 150e-9
    path = tmp_path / "short.txt"
    write_record(path, {name: values[keep] for name, values in table.items()})
    with pytest.raises(MeasurementError, match="does not cover"):
        dj.main(["locked", str(path), "--vdd", str(VDD), "--quiet", *map(str, QUIET), "--window", *map(str, WINDOW),
                 "--tone-start", str(TONE_START)])


def test_missing_edge_fails():
    edges = modulated_edges(PERIOD, tone_deviation(0.0))
    edges = np.delete(edges, len(edges) // 2)
    with pytest.raises(MeasurementError, match="interval"):
        dj.window_edges(edges, 0, STOP, PERIOD, "ph0")
