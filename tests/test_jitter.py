import math

import pytest

from nukilcm import jitter
from nukilcm.waveform import MeasurementError


def write_slopes(folder, rate_n, rate_p, moved_n=(0.6e-3, 0.0), moved_p=(0.0, 0.9e-3)):
    lines = []
    for gate, (dn, dp) in (("vsn", moved_n), ("vsp", moved_p)):
        frequency = 4e9 * math.exp(-(rate_n * dn + rate_p * dp))
        lines.append(f"{gate} base 4e9 0.37 0.30")
        lines.append(f"{gate} moved {frequency} {0.37 + dn} {0.30 + dp}")
    path = folder / "slopes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rate_n, rate_p", [(-4.3, 5.1), (5.1, -4.3)])
def test_direct_rates_of_known_slopes(tmp_path, rate_n, rate_p):
    # a current into one gate also moves the other a little
    path = write_slopes(tmp_path, rate_n, rate_p, moved_n=(0.6e-3, 0.05e-3), moved_p=(-0.02e-3, 0.9e-3))
    found = jitter.direct_rates(jitter.read_slopes(path))
    assert found == pytest.approx((rate_n, rate_p), rel=1e-6)


def test_faster_ring_for_more_vsn_is_a_negative_rate(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1)
    slopes = jitter.read_slopes(path)
    assert slopes[("vsn", "moved")][0] > slopes[("vsn", "base")][0]
    assert jitter.direct_rates(slopes)[0] < 0


def test_garbled_or_short_slopes_fail(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1)
    text = path.read_text()
    path.write_text(text.replace("vsp moved", "vsp shifted"))
    with pytest.raises(MeasurementError):
        jitter.read_slopes(path)
    path.write_text("\n".join(text.splitlines()[:3]) + "\n")
    with pytest.raises(MeasurementError):
        jitter.read_slopes(path)
    with pytest.raises(MeasurementError):
        jitter.read_slopes(tmp_path / "none.txt")


def test_gates_that_did_not_move_apart_fail(tmp_path):
    path = write_slopes(tmp_path, -4.3, 5.1, moved_n=(0.6e-3, 0.6e-3), moved_p=(0.6e-3, 0.6e-3))
    with pytest.raises(MeasurementError):
        jitter.direct_rates(jitter.read_slopes(path))


def test_sources_fall_in_their_groups():
    assert jitter.source_group("ring nstarven") == "ring"
    assert jitter.source_group("bias n.xbias.ncore") == "bias_core"
    assert jitter.source_group("bias n.xbias.ndiode") == "bias_output"
    assert jitter.source_group("bias n.xidac.nbase") == "idac_base"
    assert jitter.source_group("bias n.xidac.nsum") == "idac_sum"
    assert jitter.source_group("bias n.xidac.nbit5") == "idac_units"
    assert jitter.source_group("bias n.xidac.nvspdiode") == "ring_diodes"
    assert jitter.source_group("bias n.xidac.nvspfeed") == "idac_feeds"
    assert jitter.source_group("bias n.xload3.nstarvep") == "still_loads"


def test_reference_frequency_is_nominal_and_checked():
    class Curve:
        reference_period = 4.0000001e-9

    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 3.9999999e-9
    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 4.006e-9
    assert jitter.reference_frequency(Curve) == 250e6
    Curve.reference_period = 5e-9
    with pytest.raises(MeasurementError):
        jitter.reference_frequency(Curve)
