import numpy as np
import pytest

from nukilcm import spacing
from nukilcm.waveform import MeasurementError

PERIOD = 250e-12
VDD = 0.7


def trains(offsets, count=12, period=PERIOD):
    """Rising edges of five phases, phase k at k T/5 plus its offset."""
    return [np.arange(count) * period + k * period / 5 + offset + 20e-12 for k, offset in enumerate(offsets)]


def write_run(path, edges, period=PERIOD, stop=3e-9, step=1e-12):
    """A wrdata file of five trapezoid waves, each crossing VDD/2 upwards at its edges,
    with 10 ps ramps and high for T/2."""
    time = np.arange(0, stop, step)
    columns = []
    for phase in edges:
        value = np.zeros_like(time)
        for edge in phase:
            rise = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
            fall = np.clip((time - edge - period / 2) / 10e-12 + 0.5, 0, 1)
            value += VDD * (rise - fall)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_ideal_phases_give_zero():
    period, departures = spacing.deviations(trains([0, 0, 0, 0, 0]), 0.0)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert np.allclose(departures, 0.0, atol=1e-18)


def test_one_late_phase_moves_the_two_intervals_it_touches():
    shift = 1.5e-12
    period, departures = spacing.deviations(trains([0, 0, shift, 0, 0]), 0.0)
    assert departures[1] == pytest.approx(shift, rel=1e-6)
    assert departures[2] == pytest.approx(-shift, rel=1e-6)
    assert np.allclose(departures[[0, 3, 4]], 0.0, atol=1e-18)


def test_an_early_last_phase_moves_the_interval_back_to_ph0():
    shift = -2e-12
    period, departures = spacing.deviations(trains([0, 0, 0, 0, shift]), 0.0)
    assert departures[3] == pytest.approx(shift, rel=1e-6)
    assert departures[4] == pytest.approx(-shift, rel=1e-6)


def test_ring_order_reads_as_a_large_error():
    # ph1 on n1, which rises 3T/5 after n0, and so on round the ring
    edges = trains([0, 0, 0, 0, 0])
    ring = [edges[(3 * k) % 5] for k in range(5)]
    period, departures = spacing.deviations(ring, 0.0)
    assert np.allclose(departures, 2 * PERIOD / 5, rtol=1e-6)


def test_start_drops_the_early_edges():
    edges = trains([0, 0, 0, 0, 0])
    edges[1] = np.where(edges[1] < 1e-9, edges[1] + 30e-12, edges[1])
    period, departures = spacing.deviations(edges, 1e-9)
    assert np.allclose(departures, 0.0, atol=1e-15)


def test_a_settling_run_fails():
    # each period 1 % shorter than the one before, as after a start with uic
    times = 20e-12 + np.concatenate([[0], np.cumsum(PERIOD * 0.99 ** np.arange(11))])
    edges = [times + k * PERIOD / 5 for k in range(5)]
    with pytest.raises(MeasurementError):
        spacing.deviations(edges, 0.0)


def test_window_keeps_the_last_cycles(tmp_path):
    edges = trains([0, 0, 0, 0, 0])
    edges[3] = np.where(edges[3] < 1.5e-9, edges[3] + 5e-12, edges[3])
    path = write_run(tmp_path / "run.txt", edges)
    assert spacing.run_figures(path, VDD, 1.4e-9)["error"] == pytest.approx(0.0, abs=0.02e-12)
    assert spacing.run_figures(path, VDD, 3e-9)["error"] > 1e-12


def test_too_few_edges_fail():
    edges = trains([0, 0, 0, 0, 0], count=3)
    with pytest.raises(MeasurementError):
        spacing.deviations(edges, 0.0)
    with pytest.raises(MeasurementError):
        spacing.deviations(trains([0, 0, 0, 0, 0])[:4], 0.0)


def test_run_file_gives_the_known_error(tmp_path):
    path = write_run(tmp_path / "run.txt", trains([0, 0.8e-12, 0, 0, 0]))
    figures = spacing.run_figures(path, VDD, 3e-9)
    assert figures["error"] == pytest.approx(0.8e-12, abs=0.02e-12)
    assert figures["departures"][0] == pytest.approx(0.8e-12, abs=0.02e-12)
    assert figures["departures"][1] == pytest.approx(-0.8e-12, abs=0.02e-12)


def run(error, departures=None, period=PERIOD):
    if departures is None:
        departures = np.array([error, -error, 0, 0, 0])
    return {"period": period, "departures": departures, "error": error}


def test_worst_seed_either_order():
    small, large = run(0.5e-12), run(1.7e-12, np.array([0, 0, 0, -1.7e-12, 1.7e-12 / 2]))
    for seeds, expected in (({1: small, 2: large}, 2), ({1: large, 2: small}, 1)):
        figures = spacing.summary(run(0.1e-12), seeds)
        assert figures["worst_seed"] == expected
        assert figures["err_max_ps"] == pytest.approx(1.7)
        assert figures["worst_interval"] == 3
        assert figures["systematic_ps"] == pytest.approx(0.1)
        assert figures[f"seed{3 - expected}_ps"] == pytest.approx(0.5)


def test_period_range_of_the_seeds():
    seeds = {1: run(1e-12, period=262e-12), 2: run(1e-12, period=240e-12)}
    figures = spacing.summary(run(0.1e-12, period=250e-12), seeds)
    assert figures["period_min_ps"] == pytest.approx(240)
    assert figures["period_max_ps"] == pytest.approx(262)
    assert figures["period_ps"] == pytest.approx(250)


def test_systematic_run_counts_as_seed_zero():
    figures = spacing.summary(run(2e-12), {1: run(1e-12)})
    assert figures["worst_seed"] == 0
    assert figures["err_max_ps"] == pytest.approx(2.0)


def test_no_seeds_fail():
    with pytest.raises(MeasurementError):
        spacing.summary(run(0.1e-12), {})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spacing.run_figures(tmp_path / "absent.txt", VDD, 3e-9)


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", trains([0, 0, 0, 0, 0]))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        spacing.run_figures(path, VDD, 3e-9)
    path.write_text("\n".join(line.split()[0] for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        spacing.run_figures(path, VDD, 3e-9)


def test_command_line_prints_the_figures(tmp_path, capsys):
    systematic = write_run(tmp_path / "systematic.txt", trains([0, 0, 0, 0, 0]))
    late = write_run(tmp_path / "late.txt", trains([0, 0, 0, 1.2e-12, 0]))
    spacing.main(["--vdd", str(VDD), "--window", "3e-9", "--systematic", str(systematic),
                  "--seed", f"1:{systematic}", "--seed", f"2:{late}"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["worst_seed"] == "2"
    assert float(printed["err_max_ps"]) == pytest.approx(1.2, abs=0.02)
    assert float(printed["seed1_ps"]) == pytest.approx(0.0, abs=0.02)


def test_command_line_rejects_a_bad_seed(tmp_path):
    systematic = write_run(tmp_path / "systematic.txt", trains([0, 0, 0, 0, 0]))
    with pytest.raises(MeasurementError):
        spacing.main(["--vdd", str(VDD), "--window", "3e-9", "--systematic", str(systematic), "--seed", str(systematic)])
