# Flicker fit and ring fin ratio

The ring's close-in phase noise follows Grözing and Berroth, "Derivation of Single-Ended CMOS Inverter Ring Oscillator Close-In Phase Noise from Basic Circuit and Device Properties", RFIC 2004. Equation 22 gives the phase noise in the average peak currents ÎDN and ÎDP, and equation 23 splits the normalized figure into the multipliers M1 to M4. The flicker coefficients KFN and KFP in both are those of equation 20 with AF = EF = 1, so that KF = S_ID f Cox Leff² / I_D (equation 21). The PMOS to NMOS ratio of effective widths that minimizes M4 is weffP / weffN = sqrt(KFP / KFN) (equation 35). This section describes how KFN and KFP are measured on the ASAP7 LVT devices and how the ring stage's fin ratio is chosen from them.

## Method

`bench/flicker.tcl` writes one ngspice deck for each device and drain bias and runs `.noise` from 1 kHz to 100 MHz at 20 points a decade. Each deck holds a single `nmos_lvt` or `pmos_lvt` with L = 42 nm and 2 fins at the ring's peak-current condition, |Vgs| = vdd and |Vds| = vdd/2, and a second run at |Vds| = vdd. The drain is held at AC ground by a 0 V source, and a noiseless 1 ohm current-controlled voltage source reads the current through it, so the output noise density is the drain noise current. The same runs give the DC drain currents. Their ratio I_N / I_P at |Vds| = vdd/2 is the PMOS to NMOS fin ratio of equal on-currents, which is the waveform-symmetric ratio of the paper's equation 37.

```
tclsh bench/flicker.tcl tt build/flicker/tt
PYTHONPATH=model python3 -m nukilcm.flicker build/flicker/tt
```

A third argument names a header file, which then replaces the model include and the temperature, and whose `vdd` parameter, if set, replaces the corner's supply. The options `-vgsn`, `-vgsp` and `-length` set |Vgs| of each device and the gate length in place of vdd and 42 nm. The model bench uses them to fit KF at the ring's starving bias (vsn for the NMOS, vdd − vsp for the PMOS) and at the starving devices' length. The script exits non-zero when ngspice fails, reports an error, or leaves a file missing or short.

`nukilcm.flicker` fits S_ID(f) = K / f^EF + S_floor to each spectrum by least squares in relative error. The floor holds the channel thermal noise and the gate-current shot noise, so the 1/f term is fitted apart from it. KF = K Cox Leff² / I_D follows from equation 21, with Cox = epsrox ε0 / eot and Leff = L + xl − 2 lint taken from the corner's model card. The results go to `fit.json` in the output folder.

The ASAP7 model cards have an empty noise section. Flicker noise therefore comes from the BSIM-CMG defaults (NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1, EM = 4.1e7, the same for both polarities). The fitted KF values describe that default model and no measured silicon, and the NMOS to PMOS difference comes from mobility, current and Leff alone.

## Results

All figures come from ngspice simulation with the `flicker` bench at the corner named, |Vgs| = vdd and nfin = 2. KF is in A·F (equation 21 with Cox in F/m² and Leff in m).

| corner | vdd, temp | I_N, I_P at vdd/2 (µA) | KFN | KFP | EF (N, P) | sqrt(KFP/KFN) | symmetric ratio I_N/I_P | optimum fin ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.700 V, 25 C | 59.9, 42.2 | 3.53e-29 | 2.17e-29 | 1.000, 1.000 | 0.784 | 1.420 | 1.11 |
| ss | 0.665 V, 125 C | 39.4, 25.0 | 2.41e-29 | 1.32e-29 | 1.000, 1.000 | 0.740 | 1.579 | 1.17 |
| ff | 0.735 V, −40 C | 89.5, 71.2 | 4.96e-29 | 3.57e-29 | 1.000, 1.000 | 0.848 | 1.256 | 1.07 |

At |Vds| = vdd the fitted KF rises by 18 to 28 % on both devices and sqrt(KFP/KFN) becomes 0.805 (tt), 0.768 (ss) and 0.866 (ff). The fitted slope is 1.000 at every corner and bias, and the relative fit error is below 1e-8, as expected from a model whose flicker term is exactly K / f^EF. The 1/f corner lies between 2.3 and 12 MHz.

## Chosen ratio

The effective widths of equations 30 and 31 are proportional to the peak currents, so weffP / weffN = (nfinP / nfinN) (I_P / I_N) per fin. The optimum fin ratio is therefore nfinP / nfinN = (I_N / I_P) sqrt(KFP / KFN), which is equation 36 with µN/µP replaced by the measured current ratio. It lies between 1.07 and 1.17 over the corners.

The ring stage's inverter devices are given equal fin counts, nfinP : nfinN = 1 : 1 at L = 42 nm. From M4 (equation 32) with the fitted KF, this ratio is 0.04 dB (tt), 0.07 dB (ss) and 0.01 dB (ff) above the optimum. The waveform-symmetric ratio would cost 0.19 dB (tt), 0.29 dB (ss) and 0.09 dB (ff), and 6 : 5 would gain at most 0.07 dB over 1 : 1. The figure is flat near the optimum, so the choice is not sensitive to the fit.

In the current-starved stage the peak currents are set by the starving devices, so the same ratio of peak currents applies to the vsp and vsn mirrors as well.

## Model

`nukilcm.ring_noise` implements equation 22, the multipliers M1 to M4 of equation 23, the effective widths of equations 30 and 31 and the optimum of equations 35 and 36. Equation 22 is implemented as printed. A derivation from the delay model of the paper's equations 1 to 11, with the one-sided drain noise density that equation 20 and ngspice give, yields one eighth of the printed value (9 dB lower). The optimum ratio and every comparison between designs are independent of this factor, but an absolute phase-noise estimate from equation 22 is conservative by up to 9 dB. The model bench confirms the factor: at tt the printed equation at the measured peak currents lies 8.9 dB above the flicker part that the impulse sensitivity and each device's `.noise` give for the same ring, described in the model notes. The jitter estimate therefore uses the impulse sensitivity, and equation 22 is printed beside it.

## Runs

The flicker bench and the fit were run at tt, ss and ff as tabulated, outside signoff. The model bench runs them through signoff at the starving gates' bias and length, and its KFN and KFP are in the model notes. Neither has run at the crossings of slow and cold, or fast and hot at low supply.
