import math

import numpy as np
import pytest

from nukilcm import isf, settle, waveform
from nukilcm.waveform import MeasurementError

PERIOD = 250e-12
CHARGE = 0.4e-15


def sensitivity(phase):
    # a delay for charge put in while the node falls, an advance while it rises
    return 600.0 * np.sin(2 * math.pi * phase) + 150.0


def kicked_edges(count=24, spacing=5, quiet=10, drift=0.0, first_error=0.0):
    """Edges of a ring kicked once every spacing + 1 / count periods, the first
    edge after each kick off its settled place by first_error."""
    kicks = np.array([(quiet + k * (spacing + 1 / count)) * PERIOD for k in range(count)])
    edges = []
    shift = 0.0
    passed = 0
    for cycle in range(quiet + (count + 1) * spacing):
        nominal = cycle * PERIOD * (1 + drift * cycle)
        error = 0.0
        while passed < count and kicks[passed] < nominal + shift:
            shift += sensitivity((kicks[passed] - edges[-1]) / PERIOD) * CHARGE
            passed += 1
            error = first_error
        edges.append(nominal + shift + error)
    return np.array(edges), kicks


@pytest.mark.parametrize("drift", [0.0, 3e-7])
def test_shifts_of_known_sensitivity(drift):
    edges, kicks = kicked_edges(drift=drift)
    shifts, period, _ = isf.kick_shifts(edges, kicks)
    phases = isf.kick_phases(edges, kicks, period)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert np.allclose(shifts / CHARGE, sensitivity(phases), rtol=0.02, atol=10.0)


@pytest.mark.parametrize("first_error", [50e-15, -50e-15])
def test_close_kicks_leave_out_the_first_edge(first_error):
    # the bench's plan: eight phases, kicks 3 1/8 periods apart
    edges, kicks = kicked_edges(count=8, spacing=3, first_error=first_error)
    shifts, period, residual = isf.kick_shifts(edges, kicks)
    phases = isf.kick_phases(edges, kicks, period)
    assert residual < 1e-16
    assert np.allclose(shifts / CHARGE, sensitivity(phases), rtol=0.02, atol=10.0)


def test_later_edges_give_positive_shift():
    edges, kicks = kicked_edges()
    shifts, _, _ = isf.kick_shifts(edges, kicks)
    phases = isf.kick_phases(edges, kicks, PERIOD)
    quarter = np.argmin(np.abs(phases - 0.25))
    three_quarters = np.argmin(np.abs(phases - 0.75))
    assert shifts[quarter] > 0 > shifts[three_quarters]


def test_missing_edge_fails():
    time = np.linspace(0, 40 * PERIOD, 40001)
    value = np.where(np.mod(time / PERIOD, 1.0) < 0.5, 0.7, 0.0)
    value[(time > 10 * PERIOD) & (time < 12 * PERIOD)] = 0.7
    with pytest.raises(MeasurementError):
        isf.rising_edges(waveform.crossings(time, value, 0.35))


def test_kicks_outside_the_edges_fail():
    edges, kicks = kicked_edges()
    with pytest.raises(MeasurementError):
        isf.kick_shifts(edges, np.append(kicks, edges[-1] + PERIOD))


def test_segment_without_settled_edges_fails():
    # 2 1/24 periods between kicks leave one edge after the first in most gaps
    edges, kicks = kicked_edges(spacing=2)
    with pytest.raises(MeasurementError):
        isf.kick_shifts(edges, kicks)


def ring_table(i_n, i_p, periods=12, vdd=0.7, samples=400):
    """A node that falls by a constant NMOS current and rises by a constant PMOS
    current on a capacitance, the rest of the cycle flat."""
    capacitance = 20e-15
    fall = capacitance * vdd / i_n
    rise = capacitance * vdd / i_p
    flat = 0.5 * (PERIOD - fall - rise)
    time = np.linspace(0, periods * PERIOD, periods * samples + 1)
    phase = np.mod(time, PERIOD)
    out = np.where(phase < flat, vdd, 0.0)
    current_n = np.zeros_like(time)
    current_p = np.zeros_like(time)
    falling = (phase >= flat) & (phase < flat + fall)
    out = np.where(falling, vdd * (1 - (phase - flat) / fall), out)
    current_n[falling] = i_n
    low_end = 2 * flat + fall
    rising = (phase >= low_end) & (phase < low_end + rise)
    out = np.where(rising, vdd * (phase - low_end) / rise, out)
    current_p[rising] = i_p
    columns = {"time": time, "out": out, "current_n": current_n, "current_p": current_p}
    return columns


@pytest.mark.parametrize("i_n, i_p", [(200e-6, 120e-6), (120e-6, 200e-6)])
def test_peak_currents_of_a_known_waveform(i_n, i_p):
    table = ring_table(i_n, i_p)
    discharge, charge = isf.peak_currents(table, 0.7, 2 * PERIOD, 10 * PERIOD)
    assert discharge == pytest.approx(i_n, rel=0.01)
    assert charge == pytest.approx(i_p, rel=0.01)


def test_peak_currents_of_wrong_sign_fail():
    table = ring_table(200e-6, 120e-6)
    table["current_n"] = -table["current_n"]
    with pytest.raises(MeasurementError):
        isf.peak_currents(table, 0.7, 2 * PERIOD, 10 * PERIOD)


def test_gamma_of_known_sensitivity():
    # h = T / (2 pi q_max) sin gives a unit sine, whose rms is 1 / sqrt 2
    phases = np.arange(64) / 64
    node_charge = 14e-15
    values = PERIOD / (2 * math.pi * node_charge) * np.sin(2 * math.pi * phases)
    assert isf.gamma_rms(values, PERIOD, node_charge) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("text", ["charge 4e-16\n", "kick 1e-9\n", "charge 4e-16\nkick 1e-9 out 2\n", "charge x\nkick 1e-9\n"])
def test_garbled_kick_file_fails(tmp_path, text):
    path = tmp_path / "kicks.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        isf.read_kicks(path)


def test_missing_kick_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        isf.read_kicks(tmp_path / "kicks.txt")


def test_settle_time_of_a_known_decay():
    time = np.linspace(0, 100e-9, 10001)
    final = 0.45
    value = final * (1 - np.exp(-time / 5e-9))
    settled = settle.settle_time(time, [value], [final], [0.45e-3])
    # exp(-t / tau) = 1e-3
    assert settled == pytest.approx(5e-9 * math.log(1000), rel=2e-3)


def test_settle_time_between_coarse_samples():
    # 1 ns samples of a 5 ns decay, as the start-up deck's steps
    time = np.linspace(0, 100e-9, 101)
    final = 0.45
    value = final * (1 - np.exp(-time / 5e-9))
    settled = settle.settle_time(time, [value], [final], [0.45e-3])
    assert settled == pytest.approx(5e-9 * math.log(1000), rel=5e-3)


def test_settle_time_takes_the_later_vector_in_both_orders():
    time = np.linspace(0, 100e-9, 10001)
    fast = 0.3 * (1 - np.exp(-time / 2e-9))
    slow = 0.3 * (1 - np.exp(-time / 6e-9))
    first = settle.settle_time(time, [fast, slow], [0.3, 0.3], [3e-4, 3e-4])
    second = settle.settle_time(time, [slow, fast], [0.3, 0.3], [3e-4, 3e-4])
    assert first == second == pytest.approx(6e-9 * math.log(1000), rel=2e-3)


def test_unsettled_end_gives_none():
    time = np.linspace(0, 10e-9, 101)
    value = 0.3 * (1 - np.exp(-time / 5e-9))
    assert settle.settle_time(time, [value], [0.3], [1e-4]) is None


def test_settle_command_fails_late_and_on_garbled_input(tmp_path, capsys):
    time = np.linspace(0, 700e-9, 701)
    vsn = 0.45 * (1 - np.exp(-time / 100e-9))
    vsp = 0.25 + 0 * time
    path = tmp_path / "start.txt"
    path.write_text("".join(f"{t:.6e} {a:.9f} {b:.9f}\n" for t, a, b in zip(time, vsn, vsp)))
    arguments = [str(path), "--point", "0.45", "0.25", "--other", "0.4506", "0.2494", "--limit", "512e-9"]
    assert settle.main(arguments) == 1
    path.write_text("0 0.1 0.2\n1e-9 0.1\n2e-9 0.1 0.2\n")
    assert settle.main(arguments) == 1
    assert settle.main([str(tmp_path / "none.txt")] + arguments[1:]) == 1
