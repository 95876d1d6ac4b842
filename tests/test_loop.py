import numpy as np
import pytest

from nukilcm import loop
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
