import numpy as np

MILLIWATT = 1e-3


def dc_current(i_peak_n, i_peak_p):
    # eq. 19
    return 2.0 / (1.0 / i_peak_n + 1.0 / i_peak_p)


def multiplier_1(df):
    return 1.0 / df


def multiplier_2(cox, vdd):
    return vdd / (cox * MILLIWATT)


def multiplier_3(n, l_eff):
    return 1.0 / (n * l_eff**2)


def multiplier_4(i_dc, i_peak_n, i_peak_p, kfn, kfp):
    return (i_dc / i_peak_n) ** 3 * kfn + (i_dc / i_peak_p) ** 3 * kfp


def phase_noise(df, f0, n, i_dc, i_peak_n, i_peak_p, kfn, kfp, cox, l_eff):
    # eq. 22 as printed, in 1/Hz. A derivation from eq. 1 to 11 with the
    # one-sided drain noise density of eq. 20 gives one eighth of this.
    return (
        1.0 / (df * cox * l_eff**2 * n * i_dc)
        * (f0 / df) ** 2
        * multiplier_4(i_dc, i_peak_n, i_peak_p, kfn, kfp)
    )


def normalized_phase_noise(df, n, i_dc, i_peak_n, i_peak_p, kfn, kfp, cox, l_eff, vdd):
    # eq. 23, M1 M2 M3 M4
    return (
        multiplier_1(df)
        * multiplier_2(cox, vdd)
        * multiplier_3(n, l_eff)
        * multiplier_4(i_dc, i_peak_n, i_peak_p, kfn, kfp)
    )


def normalize(phase_noise_value, df, f0, i_dc, vdd):
    # eq. 23, left side
    return phase_noise_value * (df / f0) ** 2 * i_dc * vdd / MILLIWATT


def effective_widths(i_peak_n, i_peak_p):
    # eq. 30 and 31
    i_d = dc_current(i_peak_n, i_peak_p)
    return i_peak_n / i_d, i_peak_p / i_d


def optimum_ratio(kfn, kfp):
    # eq. 35, weffP / weffN
    return np.sqrt(kfp / kfn)


def optimum_effective_widths(kfn, kfp):
    # eq. 35 on 1 / weffN + 1 / weffP = 2
    ratio = optimum_ratio(kfn, kfp)
    w_eff_n = 0.5 * (1.0 + 1.0 / ratio)
    return w_eff_n, ratio * w_eff_n


def optimum_fin_ratio(kfn, kfp, ratio_symmetric):
    # eq. 36 with mu_N / mu_P replaced by the per-fin current ratio I_N / I_P
    return ratio_symmetric * optimum_ratio(kfn, kfp)


def decibels(ratio):
    return 10.0 * np.log10(ratio)
