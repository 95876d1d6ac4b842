import numpy as np
import pytest

from nukilcm import ring_noise

RING = dict(n=5, cox=0.0345, l_eff=47e-9)
F0 = 4e9
DF = 1e6
VDD = 0.7


def figures(i_peak_n, i_peak_p, kfn, kfp):
    i_dc = ring_noise.dc_current(i_peak_n, i_peak_p)
    common = dict(i_dc=i_dc, i_peak_n=i_peak_n, i_peak_p=i_peak_p, kfn=kfn, kfp=kfp, **RING)
    absolute = ring_noise.phase_noise(DF, F0, **common)
    normalized = ring_noise.normalized_phase_noise(DF, vdd=VDD, **common)
    return absolute, normalized


def test_equal_kf_gives_equal_effective_widths():
    assert ring_noise.optimum_ratio(3e-29, 3e-29) == pytest.approx(1.0)
    w_eff_n, w_eff_p = ring_noise.optimum_effective_widths(3e-29, 3e-29)
    assert w_eff_n == pytest.approx(1.0)
    assert w_eff_p == pytest.approx(1.0)


@pytest.mark.parametrize("kfn, kfp", [(4e-29, 1e-29), (1e-29, 4e-29)])
def test_optimum_minimizes_multiplier_4(kfn, kfp):
    w_eff_n = np.linspace(0.55, 3.0, 20001)
    w_eff_p = 1.0 / (2.0 - 1.0 / w_eff_n)
    m4 = ring_noise.multiplier_4(1.0, w_eff_n, w_eff_p, kfn, kfp)
    best = int(np.argmin(m4))
    assert w_eff_p[best] / w_eff_n[best] == pytest.approx(np.sqrt(kfp / kfn), rel=1e-3)
    optimum_n, optimum_p = ring_noise.optimum_effective_widths(kfn, kfp)
    assert optimum_n == pytest.approx(w_eff_n[best], rel=1e-3)
    assert 1.0 / optimum_n + 1.0 / optimum_p == pytest.approx(2.0)


def test_effective_widths_follow_peak_currents():
    w_eff_n, w_eff_p = ring_noise.effective_widths(2e-3, 1e-3)
    assert w_eff_n / w_eff_p == pytest.approx(2.0)
    assert 1.0 / w_eff_n + 1.0 / w_eff_p == pytest.approx(2.0)


def test_doubling_both_kf_adds_3_db():
    absolute, normalized = figures(2e-3, 1.5e-3, 3.5e-29, 2.2e-29)
    absolute_doubled, normalized_doubled = figures(2e-3, 1.5e-3, 7.0e-29, 4.4e-29)
    assert ring_noise.decibels(absolute_doubled / absolute) == pytest.approx(3.0103, abs=0.01)
    assert ring_noise.decibels(normalized_doubled / normalized) == pytest.approx(3.0103, abs=0.01)


def test_normalized_figure_is_product_of_multipliers():
    i_peak_n, i_peak_p, kfn, kfp = 2e-3, 1.5e-3, 3.5e-29, 2.2e-29
    i_dc = ring_noise.dc_current(i_peak_n, i_peak_p)
    absolute, normalized = figures(i_peak_n, i_peak_p, kfn, kfp)
    assert ring_noise.normalize(absolute, DF, F0, i_dc, VDD) == pytest.approx(normalized, rel=1e-12)
    product = (
        ring_noise.multiplier_1(DF)
        * ring_noise.multiplier_2(RING["cox"], VDD)
        * ring_noise.multiplier_3(RING["n"], RING["l_eff"])
        * ring_noise.multiplier_4(i_dc, i_peak_n, i_peak_p, kfn, kfp)
    )
    assert normalized == pytest.approx(product, rel=1e-12)


@pytest.mark.parametrize(
    "n, vdd, i_dc, f0, measured, normalized",
    [(3, 1.82, 3.78e-3, 2.50e9, -83.1, -148.7), (9, 1.84, 3.87e-3, 2.15e9, -90.0, -154.1), (3, 1.84, 3.56e-3, 2.25e9, -92.1, -156.9)],
    ids=["C", "N", "WL"],
)
def test_normalization_matches_published_table(n, vdd, i_dc, f0, measured, normalized):
    # Grozing and Berroth, RFIC 2004, table 1, at 500 kHz
    value = ring_noise.normalize(10.0 ** (measured / 10.0), 500e3, f0, i_dc, vdd)
    assert ring_noise.decibels(value) == pytest.approx(normalized, abs=0.15)


@pytest.mark.parametrize("i_peak_n, i_peak_p", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_swapped_kf_moves_figure_towards_weaker_device(i_peak_n, i_peak_p):
    high, low = 4e-29, 1e-29
    _, noisy_nmos = figures(i_peak_n, i_peak_p, high, low)
    _, noisy_pmos = figures(i_peak_n, i_peak_p, low, high)
    # the larger KF costs most on the device with the smaller peak current
    if i_peak_n < i_peak_p:
        assert ring_noise.decibels(noisy_nmos / noisy_pmos) > 3.0
    else:
        assert ring_noise.decibels(noisy_pmos / noisy_nmos) > 3.0


def test_swapped_kf_changes_nothing_at_equal_peak_currents():
    _, first = figures(1.5e-3, 1.5e-3, 4e-29, 1e-29)
    _, second = figures(1.5e-3, 1.5e-3, 1e-29, 4e-29)
    assert first == pytest.approx(second, rel=1e-12)


def test_optimum_fin_ratio_scales_symmetric_ratio():
    assert ring_noise.optimum_fin_ratio(4e-29, 1e-29, 1.42) == pytest.approx(0.71)
    assert ring_noise.optimum_fin_ratio(1e-29, 4e-29, 1.42) == pytest.approx(2.84)
