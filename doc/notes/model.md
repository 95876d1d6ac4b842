# Phase-noise model and model bench

The model estimates the random jitter of the injection-locked ring, the bandwidth of its reference phase-step response and the time from reset to lock. It is Python under `model/nukilcm` and takes every parameter from simulations that `bench/model.tcl` runs at the sign-off corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from simulated impulse sensitivities and device noise, never from a noisy transient.

## Method

The ring's phase is taken as its excess time x, the shift of its edges against a noiseless ring. A charge q put into a node at phase θ of the cycle shifts every later edge by h(θ) q, where h is the timing sensitivity in seconds per coulomb (the impulse sensitivity function in time units). A noise current i between two nodes a and b therefore drives dx/dt = (h_a − h_b) i. For a white current of one-sided density S(θ) the excess time is a random walk of density S_x(f) = ⟨(h_a − h_b)² S⟩ / (2πf)², where ⟨ ⟩ is the mean over the cycle. Flicker noise is one slow process whose amplitude follows the bias, so it enters as ⟨(h_a − h_b) √S⟩². The stages add their shares. The phase noise at the carrier f0 is L(f) = (2π f0)² S_x(f) / 2.

The bias and DAC reach every stage at once through the starving gates, so their noise adds coherently. The model takes the frequency's slope in vsn and vsp from the ring itself, weighs the two gates' noise by those slopes in one node and runs `.noise` on it, which keeps the correlation of vsn and vsp.

Injection removes a share β of the edge's error each reference period, so the error just before a pulse follows e(k+1) = (1 − β) e(k) + w(k), where w is the free-running drift of one period. The free-running spectrum is multiplied by |H|² with H(z) = (1 − 1/z) / (1 − (1 − β)/z) at z = exp(j2πf/250 MHz). This is the error at its largest point in the period, so the figure is conservative. Near half the reference frequency |H|² exceeds 1 (4 / (2 − β)² at 125 MHz), as the sampled drift of one period does. The weaker of the two step signs sets β. The jitter is the integral of L(f) |H|² from 10 kHz to 125 MHz at 4.0 GHz.

The tracking filter acts only when the detector sees the edge outside its window in 24 of 32 cycles. With codes one LSB apart, the resting code keeps at least tdz − (LSB × 4 ns / β) / 2 from a window edge. The model prints that margin, the rms of the sampled error and the chance that noise alone steps the filter in one window. While that chance is negligible the filter adds nothing to the jitter in the band.

The bandwidth comes from the correction curve. The model finds the rest point where the correction cancels the drift of the preset's frequency error, applies reference steps of +20 and −20 ps, iterates the curve, and takes β from the ratio of successive differences, as the loop bench does on transistors. The bandwidth of each sign is −ln(1 − β) × 250 MHz / 2π, and `bw_mhz` is the one nearer to leaving the 10 to 25 MHz band.

### Device noise of the stage

Each device of the stage is listed with its drain and source, and `.noise` is run at each bias point with every kicked node held and sensed in turn. A device falls into one of three kinds by where its drain and source lie.

| kind | nodes | treatment |
|---|---|---|
| held | both on kicked nodes or rails | its whole current reaches each kicked node it touches, so the largest density over the sensed nodes is its own noise, acting through h_drain − h_source |
| coupled | one on a node that is neither (a band capacitor's plate) | the density that reaches each sensed node acts through that node's h, the shares added in phase, which bounds the white part from above |
| shorted | drain and source on one node (a pmos gate capacitor) | left out, since the channel current circulates inside the device |

ngspice writes a noise line for every device in the deck, whether it is on, off or shorted. A listed device without a line therefore means that the list and the deck were written from different cells, and a device with a line but missing from the list likewise, so either case fails. The bench prints the shorted and coupled devices of each run.

## Bench

`tclsh bench/model.tcl` is the `model` bench, and `tclsh bench/model.tcl loop` runs the same steps and then `loop_bench $settings $figures` from `bench/lib/loop.tcl`. The figures dict holds `beta_late`, `beta_early`, `bw_mhz`, `range`, `band`, `code`, `correction` (the curve's path), `step_ps`, `lock_us` and `rj_ps`. The correction curve runs as a child process, `tclsh bench/correction.tcl CORNER RANGE BAND CODE` in the folder `correction/` with its output in `correction/command.log`, started once the preset is known. The deck runner starts it in the background (`start_deck_job`) and counts it as one of the bench's two places, so beside its decks the bench runs its own decks one at a time, and the tuning table's two decks side by side once `finish_correction` has collected the curve. A run never has more than two ngspice processes of one thread (ring and loop bench notes, Deck runner). The loop bench starts the curve the same way and waits for it at once. The bias start-up deck runs again with `noopiter`, `gminsteps=50` and `rshunt=1e12` while one of its analyses fails, and each retry prints a line with the deck, the attempt and the reason.

Beside its figures the bench prints the decks that each one comes from, paths under the run folder joined by commas. `rj_ps_deck` names the kicked ring, slopes, bias points, bias noise and flicker decks, the curve's steps deck and every tuning deck of the preset and the table, and `bw_mhz_deck` and `lock_us_deck` the curve's steps deck and the tuning decks.

The bench first writes `cells_frozen.spice`, one copy of the supplied netlist with every file it includes, and reads each cell once. Every deck of the run, the tuning and correction decks included, uses that copy, so the cells cannot change between the kicked ring and the noise decks while the cells under `cells/` are being edited.

| step | decks | result |
|---|---|---|
| preset | `preset_codes` of the ring's tuning runs | range, band and code for 4.0 GHz |
| bias start-up | `bias.sp`: bias and idac with still copies of every starving load, operating points at the preset and one code away, then a 10 ns supply ramp from every node discharged, 700 ns at steps of up to 500 ps | `bias_settle_ns`, from the start of the ramp until vsn and vsp stay within half an LSB of their operating point, interpolated between samples. The bench fails beyond 512 ns |
| impulse sensitivity | `ring.sp`: the ring on bias and idac at the preset with every load of the top level, 12 quiet periods, then 8 kicks of 0.8 fC on each of the n0 stage's output and the two inner nodes of its inverter stack, 3 1/8 periods apart, 24 kicks in one transient, 1.25 ps steps | h at each kicked node on 48 phases, the peak currents, the ring's supply and frequency |
| slopes | `slopes.sp`: the same ring without kicks, three runs of 5 ns from their own operating points, without current, with 2 µA into vsn and with 2 µA into vsp, 2.5 ps steps | frequency from a straight line through n0's rising edges after 2 ns and the mean vsn and vsp over the same span (`nukilcm.jitter slopes`), then the rate per volt on vsn and vsp |
| flicker | `bench/flicker.tcl` at the starving gates' bias and length | KFN, KFP, the optimum and symmetric ratios |
| bias points | `points.sp`: one stage, flattened, each kicked node held by its own sensed source at the transient's voltages at 48 phases, `.noise` at each sensed node and AC from each starving gate | each device's noise, the gates' admittance |
| bias noise | `bias_noise.sp`: bias and idac with their still loads, `.noise` of the weighted node | bias and DAC noise as rate densities |
| correction | `correction_curve` of `bench/correction.tcl` at the preset, beside the steps from the bias start-up to the bias noise | `correction/correction.json` |
| tuning | `tune_ring`: code 32 of every band at the preset range and of bands 0 and 7 at the others, codes 0 and 63 on bands 0, 7 and the preset band at the preset range and on bands 0 and 7 of every range, two check runs | `tuning.json` of the shared contract, the rest fitted |
| model | `nukilcm.jitter` | the figures below |
| cold start | `python3 -m nukilcm.coldstart` on the table and the curve, seed 1, ratio 16 | `lock_us`, printed as inf when the logic finds no lock within 40 µs, which the cold start row reads as no value while the bench goes on |

The peak currents of equation 1 of the reference paper are measured on a bench-only variant of `ring_stage` with a 0 V source between the output and each polarity's devices, read as the mean current between 80 and 20 % of the swing on each transition. Every deck is built from the netlist that sign-off supplies, with ports connected by name, so the bench follows the cells as they change.

Each kick's shift is the step between two straight lines fitted to the settled edges before and after it with one common period, the first edge after each kick being left out. The fit is local, because the bias still drifts by about 0.05 mV a nanosecond after the operating point. Each kick falls an eighth of a period later in its period than the one before, so every gap holds three or four edges and leaves two or three to the fit.

### Fitted tuning table

The cold start needs codes 0, 32 and 63 of every range and band. `nukilcm.table_fit` measures code 32 at every band of the preset range and at bands 0 and 7 of the others, and fits the rest. At another range, code 32 is the preset range's at the same band times a ratio whose logarithm is interpolated between bands 0 and 7, as the range trim scales the whole ring's current. The span from code 32 to an end code, in log frequency, is interpolated over the bands measured at the preset range and moved to each other range by the change that band 0 (code 0) or band 7 (code 63) shows between the two ranges. The range trim scales the base and the DAC units together, so the span changes by a few tenths of a percent from range to range, and that change hardly depends on the band. On the ring bench's full tables of the present ring (codes 0, 32 and 63 measured at every range and band) the end-code fit misses by no more than 0.083 % at tt, 0.049 % at ss and 0.057 % at ff, and on the model bench's tables of runs tt7, ss3 and ff3 the code 32 fit misses by at most 0.084, 0.072 and 0.090 %, against an LSB of 0.10 to 0.18 %. The bench checks each run with codes 0 and 63 of the preset band at the range farthest from the preset. Their code 32 is fitted, so the check covers both fits. The bench prints the miss as `table_fit_check_pct`, and measures every code 0, 32 and 63 instead when the miss exceeds 0.3 %. Fitted points carry `"measured": false`, and `made_by` says which were fitted.

Before code 32 was fitted, the table took 38 runs at tt (run tt7) and 40 at ff (ff3) besides the preset's. Runs tt8 (`build/work/table/tt`) and ff4 (`build/work/table/ff`) are the bench with code 32 fitted, through `signoff sim`. The tuning runs step the band inside one transient for each range and code, so the table takes as many transients as before (8 at tt, 10 at ff), with fewer bands in each.

| figure | tt7 | tt8 | ff3 | ff4 |
|---|---|---|---|---|
| tuning runs, transients | 38, 8 | 20, 8 | 40, 10 | 22, 10 |
| `tuning_a_cpu_s`, `tuning_b_cpu_s` | 36.7, 34.0 | 23.1, 20.4 | 46.5, 46.4 | 37.2, 32.4 |
| `table_fit_check_pct` | 0.0439 | 0.1193 | 0.0369 | 0.1444 |
| `rj_ps`, `bw_mhz`, `lock_us` | 2.573, 17.07, 17.232 | 2.572, 17.08, 17.232 | 2.784, 20.16, 17.232 | 2.792, 20.31, 17.232 |
| `bench_cpu_min` | 9.35 | 7.85 | 11.75 | 10.35 |

The check of tt8 and ff4 is larger because it now carries the code 32 fit as well. Their correction decks were already those without the divider, as the working tree held them at each run, so `rj_ps` and `bw_mhz` moved with the curve and not with the table. On tt8's noise files and curve, tt7's table and tt8's give the same `rj_ps`, `bw_mhz` and `lock_us` (2.572 ps, 17.08 MHz, 17.232 µs), and on tt7's files so do tt7's table and one fitted from the runs of tt7 that the new list keeps. On ff4's files, ff3's table and ff4's give 2.792 ps, 20.31 MHz and 17.232 µs alike. The fitted code 32 lies within 0.097 % of the measured one of tt7 in tt8 and within 0.108 % of ff3's in ff4. The bench has not run with the fallback, at ss, or with the quarter-size injector on this table.

| figure | meaning |
|---|---|
| `rj_ps` | integrated random jitter, 10 kHz to 125 MHz at 4.0 GHz, after injection |
| `bw_mhz` | bandwidth of the phase-step response, the sign nearer to leaving 10 to 25 MHz |
| `lock_us` | reset to lock of the real logic around the fitted table and curve |
| `bias_settle_ns` | bias start-up, from a discharged circuit |
| `beta_early`, `beta_late` | share of a +20 and a −20 ps reference step removed each period, from the curve at the rest point |
| `hold_early_pct`, `hold_late_pct` | the curve's peak over one reference period |
| `l_1mhz_dbc` and its parts | free-running phase noise at 1 MHz, by ring and bias, thermal and flicker |
| `l_1mhz_GROUP_dbc`, `rj_GROUP_ps` | free-running L(1 MHz) and jitter after injection of each group of sources |
| `flicker_corner_mhz` | offset where flicker and thermal parts meet |
| `ring_power_mw`, `fom_db` | ring cell supply at 4.0 GHz and the figure of merit at 1 MHz |
| `l22_chosen_1mhz_dbc` | equation 22 as printed, at the measured peak currents, also at the symmetric and optimum effective widths for the same I_DC |
| `ftl_noise_steps_per_window` | chance that noise alone steps the tracking filter in one window |
| `table_fit_check_pct` | largest miss of the fitted tuning table against its check runs |

The groups are `ring` (the stage's own devices), `bias_core` (the beta multiplier and its start-up), `bias_output` (the falling-current loop, the rising copy and the vbn diode), `idac_base`, `idac_sum`, `idac_units` (unit reference, bits, steering and dump devices), `idac_feeds` (the copies of the sum into the ring diodes, the middle diode and their range switches), `ring_diodes` (the vsn and vsp diodes) and `still_loads`.

`sources.txt` in the run folder lists L(1 MHz) of every device, and `spectrum.txt` the free-running and injection-locked spectra.

## Results

All runs are schematic, the `model` bench through `signoff sim` with the private configuration, on the cells as they stood at each run while the ring stage, bias, idac, injector and pulse generator were being redesigned. Each run used its own frozen copy of the cells, so the three corners do not share one schematic, and the preset differs from run to run for that reason.

| run | corner | preset range, band, code | end |
|---|---|---|---|
| tt1 | tt | 2, 4, 20 | stopped at the correction curve, which held repeated offsets |
| tt2 | tt | 2, 4, 24 | stopped in the correction decks, the late step slipped a cycle |
| tt3 | tt | 2, 4, 31 | end to end, every figure printed by the bench |
| ss1 | ss | 1, 4, 25 | the curve was written, the model stopped on the curve's reference period (since fixed) |
| ss2 | ss | 3, 3, 25 | end to end, every figure printed by the bench |
| ff1 | ff | 2, 4, 44 | stopped in the correction decks, whose operating point failed |

The free-running figures come from every step before the curve.

| figure | tt2 | tt3 | ss1 | ss2 | ff1 |
|---|---|---|---|---|---|
| `bias_settle_ns` | 25.1 | 24.9 | 30.2 | 27.6 | 22.1 |
| half an LSB on vsn, vsp (µV) | 84, 97 | 81, 94 | 105, 131 | 119, 144 | 60, 65 |
| ring frequency in the kicked run (GHz) | 3.998 | 4.001 | 4.002 | 4.003 | 3.997 |
| peak currents ÎDN, ÎDP (µA) | 560, 420 | 568, 428 | 441, 324 | 515, 383 | 646, 501 |
| ring cell supply (mW) | 0.463 | 0.468 | 0.353 | 0.401 | 0.582 |
| γ rms at the output node | 0.61 | 0.59 | 0.60 | 0.50 | 0.63 |
| edge residual of the kick fits (fs) | 10.5 | 9.9 | 5.3 | 88.5 | 10.8 |
| KFN, KFP at the starving bias | 7.24e-30, 5.11e-30 | 7.35e-30, 5.18e-30 | 6.64e-30, 4.56e-30 | 8.00e-30, 5.35e-30 | 7.31e-30, 5.35e-30 |
| rate per volt on vsn, vsp, direct | −3.68, +5.29 | −3.61, +5.26 | −2.30, +3.19 | −1.87, +2.74 | −5.03, +7.59 |
| the same from the impulse sensitivity | −2.45, +2.80 | −2.31, +2.72 | −1.54, +1.84 | −1.14, +1.34 | −3.37, +5.13 |
| L(1 MHz), free-running (dBc/Hz) | −64.6 | −64.8 | −66.9 | −67.8 | −64.2 |
| ring devices, thermal and flicker | −88.2, −102.3 | −88.8, −105.5 | −88.0, −109.6 | −87.4, −102.3 | −88.1, −101.3 |
| bias and idac, thermal and flicker | −64.7, −82.2 | −64.9, −82.3 | −67.1, −83.5 | −68.0, −84.6 | −64.3, −82.8 |
| flicker corner (MHz) | 0.018 | 0.018 | 0.023 | 0.022 | 0.014 |
| figure of merit (dB) | 139.9 | 140.1 | 143.5 | 143.8 | 138.6 |
| equation 22 as printed, chosen (dBc/Hz) | −95.3 | −95.3 | −93.9 | −93.8 | −97.0 |
| effective width ratio measured, optimum | 0.75, 0.83 | 0.75, 0.83 | 0.73, 0.82 | 0.74, 0.81 | 0.78, 0.85 |
| `table_fit_check_pct` | 0.037 | 0.046 | 0.010 | 0.021 | 0.043 |

The locked figures need the curve. Runs tt3 and ss2 printed them through `signoff sim`. At tt `rj_ps` was judged missed and `bw_mhz` and `lock_us` met, at ss `rj_ps` and `bw_mhz` missed and `lock_us` met. At ss1 the bench wrote the curve, and the model's last steps were run by hand on that run folder with the bench's own commands once the reference-period fault was fixed. At tt, run tt1's curve was used with its repeated offsets merged to their mean correction, outside the bench, as a check of the chain and not as a figure of the design.

| figure | tt3 | ss2 | ss1, by hand | tt1, curve merged by hand |
|---|---|---|---|---|
| `rj_ps` | 10.34 | 6.58 | 7.89 | 11.6 |
| `bw_mhz` | 20.31 | 26.02 | 19.99 | 20.96 |
| `beta_early`, `beta_late` | 0.400, 0.394 | 0.480, 0.460 | 0.395, 0.386 | 0.409, 0.344 |
| `hold_early_pct`, `hold_late_pct` | ≥ 0.622, 0.369 | ≥ 0.714, ≥ 0.399 | ≥ 0.786, 0.383 | 0.700, 0.358 |
| tdz, window offset (ps) | 14.8, −1.3 | 14.3, +15.2 | 11.1, −6.5 | 13.0, −10.6 |
| sampled error rms (ps) | 10.35 | 6.59 | 7.90 | 11.6 |
| `ftl_noise_steps_per_window` | 3.5e-9 | 2.7e-19 | 1.0e-7 | 8.5e-5 |
| `lock_us` | 17.23 | 17.23 | 17.23 | 17.23 |

At ss2 the injection removes 0.48 of an early step each period, which puts `bw_mhz` at 26.0 MHz, above the specification's 25 MHz. The edge residual of that run's kick fits, 88.5 fs against 5 to 11 fs in the others, is not yet explained. The ring's own devices give only 0.8 ps of the jitter, so it barely moves `rj_ps`.

`lock_us` is the same at every corner because the sequencer's counts set the time to lock once every search lands at its first estimate.

Equation 22 as printed lies about 8 dB above the flicker that the impulse sensitivity gives from the same devices, which the factor of eight of the derivation explains.

### Run cost

Before the decks were shortened, run ff1, by the times of its logs, took: preset 82 s of wall time (25 runs), bias start-up 25 s, kicked ring 94 s on two decks, slopes 64 s, flicker, bias points and bias noise 6 s, tuning table 92 s (28 runs). That is about 11 CPU-minutes before the curve, of which the bench's own steps after the preset take about 8.5. The two correction decks took about 9 minutes of wall time at tt and ss, about 17 CPU-minutes, so a whole corner costs about 20 to 25 CPU-minutes and 13 to 15 minutes of wall time (run ss2, whole, 15 minutes and 20 CPU-minutes).

The bench now prints each deck's CPU (`DECK_cpu_s`, its attempts added) and its own CPU with every child that it waited for (`bench_cpu_min`). Run tt4 is the bench at tt with the long decks, run beside the other benches' long runs on one machine. It predates the figures by deck, so its decks are given by the wall time of their logs and the whole run by the user and system time of the bench and its children. Runs tt5, tt6 and tt7 are the shortened bench at tt through `signoff sim` on the same shared machine. Runs tt6 and tt7 also have the tuning decks that step the band inside one transient, and slope runs of 5 ns in place of 6. Run tt7 has the bias start-up at 500 ps steps in place of 1 ns, as the bench stands.

| step | long decks | tt4 wall (s) | short decks | tt5 CPU (s) | tt6 CPU (s) | tt7 CPU (s) |
|---|---|---|---|---|---|---|
| preset | 25 runs | 99 | 25 runs, bands stepped in tt6 and tt7 | 187.2 | 16.6 | 24.9 |
| bias start-up | 100 ps steps, 7018 points | 47 | 1 ns steps, 719 points, in tt7 500 ps, 1421 points | 4.6 | 3.9 | 9.0 |
| impulse sensitivity | two decks of 24 kicks five periods apart, 27023 points each | 121 and 119, side by side | one deck of 24 kicks 3 1/8 periods apart, 17823 points | 60.1 | 61.5 | 57.5 |
| slopes | 0.5 µA, three runs of 12 ns at 1.25 ps on two decks | 76 and 41 | 2 µA, three runs at 2.5 ps in one deck | 28.8 | 31.2 | 21.8 |
| bias points, bias noise | one deck each | 6 and 1 | unchanged | 4.9 | 5.4 | 4.7 |
| tuning table | 28 runs | 137 and 145, side by side | 28 runs, bands stepped in tt6 and tt7 | 171.2 | 72.4 | 70.7 |
| correction curve | two decks | not split | two decks, as they stood at each run | 500.6 | 432.3 | 361.7 |
| whole bench | | 979, with 1293 s of CPU | | 967 | 634 | 561 |

In tt7 the bench's own decks took 93 s of CPU, 118 s with the preset and 189 s with the tuning table, and the whole bench 9.35 CPU-minutes, of which the correction curve's decks took 6.0. The Benches section of the nukilcm architecture allots the bench 8 CPU-minutes a corner.

The correction decks changed between the runs, so the locked figures are also given with each run's noise files and table on tt4's curve, which leaves the shortened decks alone to move them.

| figure | tt4 | tt5 | tt6 | tt7 |
|---|---|---|---|---|
| `bias_settle_ns` | 216.9 | 216.6 | 216.6 | 216.7 |
| ring frequency in the kicked run (GHz) | 4.00095 | 4.00095 | 4.00095 | 4.00095 |
| edge residual of the kick fits (fs) | 1.96 | 1.42 | 1.42 | 1.42 |
| γ rms at the output node | 0.601 | 0.560 | 0.560 | 0.560 |
| rate per volt on vsn, vsp, direct | −3.388, +4.672 | −3.426, +4.627 | −3.422, +4.636 | −3.422, +4.636 |
| the same from the impulse sensitivity | −2.11, +2.14 | −1.47, +1.79 | −1.47, +1.79 | −1.47, +1.79 |
| L(1 MHz), free-running (dBc/Hz) | −76.13 | −76.07 | −76.07 | −76.07 |
| ring devices, thermal and flicker | −89.7, −107.4 | −88.5, −101.0 | −88.5, −101.0 | −88.5, −101.0 |
| bias and idac, thermal and flicker | −76.43, −92.51 | −76.45, −92.54 | −76.44, −92.53 | −76.44, −92.53 |
| `rj_ps`, `bw_mhz`, `lock_us` | 2.591, 16.44, 17.232 | 2.610, 16.51, 17.232 | 2.573, 17.07, 17.232 | 2.573, 17.07, 17.232 |
| the same on tt4's curve | 2.591, 16.44, 17.232 | 2.614, 16.44, 17.232 | 2.617, 16.44, 17.232 | 2.617, 16.44, 17.232 |

On tt4's curve the shortened decks move `rj_ps` by +0.025 ps, against the 0.14 ps that a tenth of its margin at tt allows, and leave `bw_mhz` and `lock_us` where they were. With tt4's files and one of tt5's in turn, the impulse sensitivity gives +0.030 ps of that and the slopes −0.007 ps.

Eight phases a node sample the peaks of h coarsely. The ring's own part reads 1.3 dB higher at 1 MHz and the rates from the impulse sensitivity 20 to 30 % lower than with sixteen. tt4's records taken one deck at a time, eight phases a node each on the long spacing, give −88.1 and −92.1 dBc/Hz for the ring's part against −89.7 from both, so the spread comes from the sampling and not from the closer kicks. A periodic spline through the kicks in place of straight lines left the spread at 3.6 dB against 4.0. The ring's part is about 4 % of the phase noise, so `rj_ps` moves by under 1 %.

Runs ss3 and ff3 are the shortened bench at ss and ff through `signoff sim`, ss3 with the bias start-up at 1 ns steps and ff3 at 500 ps. No long run at those corners stands beside them.

| figure | ss3 | ff3 |
|---|---|---|
| preset range, band, code | 3, 4, 49 | 3, 5, 45 |
| `bias_settle_ns` | 273.7 | 168.3 |
| edge residual of the kick fits (fs) | 1.08 | 2.85 |
| rate per volt on vsn, vsp, direct | −1.835, +2.510 | −5.322, +6.475 |
| `rj_ps`, `bw_mhz`, `lock_us` | 1.675, 17.93, 17.232 | 2.784, 20.16, 17.232 |
| CPU of bias start-up, kicked ring, slopes, bias points and noise (s) | 17.3 (two attempts), 52.7, 24.2, 5.9 | 11.7, 69.9, 25.3, 9.9 |
| CPU of preset and tuning table (s) | 27.0, 69.6 | 35.2, 92.9 |
| CPU of the correction curve (s) | 400.2 | 447.0 |
| `bench_cpu_min` | 10.16 | 11.75 |

Scratch decks at tt, built from tt4's decks and run outside the bench, chose the steps and the current.

| deck | result |
|---|---|
| kicked ring at 2.5 ps steps | ring 0.064 % slower (3.99837 GHz), which moves the frequency error that places the rest point by about half an LSB, so the kicked deck keeps 1.25 ps |
| slopes, 0.5 µA at 5 ps and at 2.5 ps | rate on vsn −3.4 to −4.4 and −3.5 to −3.7 from one window of 3 to 6 ns to another |
| slopes, 2 µA at 2.5 ps | −3.42 to −3.43 and +4.63 over every window, and −3.46, +4.58 with −2 µA and −3.41, +4.62 with 1 µA |
| slopes, two runs without current at 2.5 ps stopping at 6 and 8 ns | frequencies 1.6e-5 apart, about 1.3 % of the 2 µA run's change on vsn |
| bias start-up at 500 ps and 1 ns steps, tt | `bias_settle_ns` 216.7 and 216.6 against 216.8 at 100 ps, settling interpolated between samples, 11.5 and 3.8 s of CPU |
| bias start-up at 1 ns steps, ss and ff | time step too small in the bias core during the supply ramp, at 4.5 ns in run ss3 (which the retry with `noopiter` passed) and near 8 ns on ss3's cells with the ff header at codes 15 and 21 |
| bias start-up at 500 and 250 ps steps, ss and ff | to the end at ss (273.8 ns as at 100 ps, 14.1 and 18.9 s against 39.4 s) and at 500 ps at ff at both codes, so the bench takes 500 ps |

## Bias noise and its fix

The bias and idac set the starving current of every stage at once, so the relative noise of each mirror's current reaches the ring's frequency in full and adds coherently over the five stages. Their thermal noise sets the free-running L(1 MHz) at −64 to −68 dBc/Hz, 10 to 14 dB short of the −78 dBc/Hz budget, while the ring's own devices give about −88 dBc/Hz. Flicker adds little at 1 MHz.

| group | L(1 MHz) tt2 | ss1 | ff1 | jitter after injection tt2 (ps) | ss1 | ff1 |
|---|---|---|---|---|---|---|
| bias output (vbn diode, copies, falling-current loop) | −68.6 | −71.2 | −67.8 | 7.19 | 4.86 | 7.97 |
| bias core | −73.2 | −75.4 | −73.2 | 4.18 | 2.97 | 4.23 |
| idac base | −72.2 | −74.4 | −72.0 | 4.69 | 3.34 | 4.88 |
| idac sum | −72.8 | −75.4 | −72.1 | 4.34 | 2.92 | 4.78 |
| idac units | −77.6 | −80.0 | −82.3 | 2.50 | 1.74 | 1.48 |
| idac feeds (sum copies, middle diode, range switches) | −76.1 | −77.5 | −75.9 | 2.94 | 2.29 | 3.09 |
| vsn and vsp diodes | −82.1 | −83.3 | −81.8 | 1.44 | 1.13 | 1.51 |
| ring devices | −88.1 | −88.0 | −87.9 | 0.79 | 0.76 | 0.80 |
| total | −64.6 | −66.9 | −64.2 | 11.3 | 7.89 | 11.9 |

The jitter of ss1 uses its own curve. No curve exists at tt2 and ff1, so their jitter uses β = 0.344, the weaker sign of tt1's curve, and ff is the worst corner on that basis. The high-pass of injection flattens the spectrum below its bandwidth, so most of the bias's jitter lies near and above it: 5 % of the variance below 1 MHz, 40 % below 10 MHz, 65 % below 20 MHz and 90 % below 50 MHz, at every corner.

### Mirrors of the chain

The operating point of bias and idac at the preset (run ss1 and ff1 cells, the preset codes) gives each mirror's current and its gm/I. Weak inversion would give about 23 /V at 125 C and 38 /V at −40 C.

| device | current ss (µA) | gm/I ss (1/V) | current ff (µA) | gm/I ff (1/V) |
|---|---|---|---|---|
| bias core diode | 20.1 | 11.9 | 14.0 | 23.0 |
| bias feed and load | 20.1 each | 10.4 | 14.0 each | 22.8 |
| falling current (follow, falling, copy) | 9.8 | 16.7 to 26.1 | 13.0 | 28.4 to 42.4 |
| rising copy | 6.6 | 10.4 | 4.6 | 22.8 |
| vbn diode | 16.7 | 12.8 | 17.8 | 21.1 |
| idac base | 13.0 | 12.8 | 14.1 | 21.1 |
| idac sum diode | 11.9 | 10.1 | 13.6 | 19.5 |
| idac unit reference | 1.3 | 18.2 | 1.2 | 33.9 |
| vsn feed and diode | 46.6, 55.8 | 10.0, 10.4 | 49.6, 71.8 | 19.5, 15.9 |
| middle diode | 28.4 | 12.7 | 36.1 | 19.6 |
| vsp feed and diode | 43.4 | 12.6, 7.8 | 56.5 | 19.6, 14.1 |

Every mirror sits in moderate inversion, with a gm/I of half to two thirds of weak inversion. A mirror's relative current noise is 4kTγ (gm/I) / I, and every mirror of the chain passes its input's relative noise on unchanged, so each one adds its own share. Bias and idac draw about 200 µA at ss (0.13 mW) and 240 µA at ff (0.18 mW), of which the idac's base and sum branch carries only 12 to 14 µA and gives a third of the bias noise. A lower gm/I at the same current would need about 0.15 V more gate overdrive on each diode for 3 dB, which the 0.665 V supply at ss does not leave. The levers are the current and filtering.

### Current

Scaling a mirror's current by k at the same gm/I (k times the fins) divides its noise by k. The same k on every bias and idac mirror needs k = 9.3 for a model jitter of 4 ps at ff (1.7 mW for bias and idac) and k = 42 for the 2 ps that the budget gives the ring (7.6 mW), the rest of the 4 ps row being for the reference buffer, pulse generator and injector, which the model does not hold. Spending the current where the noise is dearest per watt is cheaper. With separate factors on the bias cell, on the idac's base, sum and units (which keep their ratio, so the LSB stays a share of the sum) and on the feeds and ring diodes, a model jitter of 4 ps at ff needs factors of 10.7, 16.3 and 2.5 (0.98 mW), and 2 ps needs 49, 74 and 11 (4.5 mW).

### Filters

A capacitor on vbn filters the bias cell's noise before the DAC, so it costs no DAC settling. It must let the bias start within the sequencer's BIAS state of 512 ns, about seven time constants from a discharged start, which puts its corner at 3 MHz or more at ss. With the vbn diode's gm of 214 µS at ss that is about 11 pF, whose corner rises to about 5.4 MHz at ff with the diode's higher gm.

A capacitor on vsn and vsp filters every source, the idac's included, but it also filters the DAC's steps. For a one-LSB step to settle to half an LSB within the idac's 10 ns, the time constant must be 14 ns or less, a corner of 11 MHz or more at ss. With the vsn diode's gm of 580 µS at ss that is about 8 pF on vsn in place of 0.5 pF (and the like on vsp), which gives about 21 MHz at ff.

Both capacitors scale with their diode's gm, so they grow with the current factor of their branch.

### Combined fix

| at ff, β = 0.344 | factors bias, idac, feeds | bias and idac power (mW) | model jitter (ps) |
|---|---|---|---|
| present | 1, 1, 1 | 0.18 | 11.9 |
| currents alone | 10.7, 16.3, 2.5 | 0.98 | 4.0 |
| currents alone | 49, 74, 11 | 4.5 | 2.0 |
| vbn at 3 MHz and vsn, vsp at 11 MHz (ss corners), currents | 3.5, 8.5, 1.3 | 0.42 | 4.0 |
| the same | 16, 39, 6 | 1.9 | 2.0 |

The cheapest path to the row is the two capacitors and the idac's base, sum and units at about 8 to 9 times their current (about 120 µA in the base and sum branch), with the bias cell at 3 to 4 times: about 40 pF on vbn and 10 pF on each of vsn and vsp at those currents. Reaching the budget's 2 ps takes about 1.9 mW for bias and idac, with about 180 pF on vbn and 50 pF on each of vsn and vsp. The power fits within the 2.8 mW that the plan's power budget leaves under the 6.5 mW row. The factors come from the model's spectra with each group's noise divided by its factor and a first-order roll-off at each corner, so they assume that each branch keeps its gm/I, that each capacitor grows with its branch's current to hold its corner, and that the capacitors leave the ring's rates per volt unchanged. The bias start-up and the idac's settling must be rerun on the changed cells.

### Built

The cells carry the bias cell at sixteen times its current, the idac's base, sum and units at twelve times and the feeds, middle diode and ring diodes at six times, with 80 pF on vbn, 10 pF on vsn and 6.6 pF on vsp (bias and idac notes, candidate h). Bias and idac draw 1.99 mA at tt (1.39 mW), against 0.21 mA for the first cut. Two limits moved the factors from the table above. A vbn filter of 3 MHz at ss made the start-up slew-limited and took 549 ns, so vbn's corner is 6.4 MHz and the bias cell carries more current. The charge that a code step injects into the DAC's summing node decays with the vsn and vsp filters' time constant, so 15 and 10 pF (corners near 20 MHz) left the one-LSB step down 12 to 16 ns from half an LSB, and the filters are smaller, with the idac's larger factor carrying the noise instead.

Run ff2, the `model` bench through `signoff sim` at ff on the cells with 15 and 10 pF and the DAC's dumps returned to vss (the step before the last two changes), ran every noise step. Its preset was range 3, band 4, code 21, `bias_settle_ns` 171.4, rates per volt −4.90 and +7.27, and L(1 MHz) free-running −72.9 dBc/Hz (bias and idac thermal −73.1, ring devices −89.2), 9 dB below run ff1. Its correction decks stopped (timestep too small at ref_pad 20 ns into `correction_steps`, under every option), so the bench printed no `rj_ps`. The bench's own jitter report on that run's noise data with the curve of the sign-off run at ff gives 3.19 ps (bias output 1.76, feeds 1.41, idac base 1.22, sum 1.18, bias core 0.94, ring diodes 0.69, units 0.67, ring 0.65 ps).

Candidate g, the cells before the last (bias cell at eight times, feeds and ring diodes at three times, 40, 5 and 3.3 pF), was checked by rerunning the bias noise deck and the jitter report on the sign-off run's folders at each corner, which keeps that run's sensitivities, rates and curve: 3.08 ps at tt, 1.91 ps at ss and 3.51 ps at ff, against 10.46, 6.58 and 11.71 ps for the first cut by the same route. By the same route run ff2's cells gave 3.26 ps against the 3.19 ps of their own run, so the route reads a little high at ff.

On candidate h, before the phase buffers of commit `9fb59ba`, the `model` bench ran end to end at tt and gave `rj_ps` 2.84 ps, `bw_mhz` 15.2 and `lock_us` 17.23, and at ff 3.16 ps, 21.3 MHz and 17.23 µs, once the correction deck took its period later under `uic`. The present cells' figures are in the bias and idac notes (Results) and the sign-off run's at every corner in the README's results.

## Failures met

**Bias noise dominates the ring.** The bias and idac set the ring's frequency through the starving gates of every stage at once, and their thermal noise set L(1 MHz) near −65 dBc/Hz, about 22 dB above the ring's own devices and 13 dB short of the −78 dBc/Hz budget. Fix: the mirror currents and filters of the section above, built in the bias and idac cells.

**Device list from other cells.** A run at tt stopped in the noise step with no noise of the band switches nswitch1 to nswitch7. The stage had been edited between the kicked decks, which wrote the device list, and the bias-point deck, which renamed those devices nplateup and added nplatedown and the gate capacitors. ngspice writes a noise line for every device, on, off or shorted, so the missing lines were devices that the deck no longer held. Fix: the bench freezes the netlist and reads each cell once a run, the stage's devices are classed as held, coupled or shorted, and a list and a deck that disagree either way fail.

**Kicks four periods apart.** With four periods between kicks, a kick late in its period left one settled edge before the next kick once the two edges after each kick are dropped, and the fit stopped. Fix: five periods. Later the phase was made to advance by an eighth of a period from every kick to the next, the change of kicked node included, which removes the gap a period short at each change, and the fit leaves out one edge after a kick in place of two. On the long run's records at tt the second edge after a kick lay within 7 fs of the settled line (1.4 fs rms), the third within 2.5 fs, and leaving out one edge in place of two moved no shift by more than 13 fs against shifts of 230 to 560 fs rms. Gaps of 3 1/8 periods serve since.

**Reference period a few parts in 1e9 short.** At ss the curve's measured reference period put half the reference frequency 0.1 Hz above the end of the spectrum, and the sampled-error integral stopped. Fix: the model uses the nominal 250 MHz once the curve's period is checked within 0.1 % of 4 ns.

**Kick shifts biased by the bias's drift.** A single fit of one period over the whole run read a shift from each kick that included the frequency's drift since the run began, and the mean sensitivity of the output node came out +377 s/C. A 2 µA direct current into n0 made the ring faster, which needs a negative mean. Fix: one fit for each kick over the segments on either side. The mean is now −77 s/C, against −74 s/C from the direct current, and the fit residual fell from 64 to 3 fs.

**Inner nodes of the stack.** Holding only the output node at each bias point gave the vsp slope as −0.08 per volt, of the wrong sign, against +5.1 measured. The starving devices charge the inner node of the stack while the inverter device is off, and that charge reaches the output at the next edge. Fix: kicks on the inner nodes as well, every kicked node held in the bias-point deck, and each device acting through the difference of its nodes' sensitivities. The slopes from the impulse sensitivity are 60 to 70 % of the direct ones. The bias noise therefore uses the direct slopes, and the ring's own thermal and flicker parts may read low by up to about 4 dB.

**Ring preset from node voltages alone.** With `uic` and the bias at its operating point, the stage's inner nodes started discharged, vsp jumped above the supply and the ring took 8 ns to reach its frequency. Fix: the operating point holds the ring nodes through `.ic` and finds every other node.

**Pulse generator in a discharged start.** The bias start-up transient stopped with a time step too small at the end of the supply ramp with the pulse generator in the deck. Fix: still copies of its replica stages load vsn and vsp in its place.

**A loop that never locked stopped the bench.** With the planted quarter-size injector, the sign-off run's fault check found every model run exited with 1 and printed no bandwidth. The curve had been read (beta 0.10 and 0.11, about 4.2 MHz at tt), but the cold start found no lock within 40 µs, the model exited with 1, and the bench stopped there. Fix: the bench takes exit 1 with `lock_us = inf` from the cold start as a result, prints it, and goes on, so the cold start row shows no value and the bandwidth row its figure.

**Weak injector at ff and a singular bias deck.** With the same fault at ff the bias deck's operating point failed under every stepping at code 15, and once past that the curve's reader stopped, as no period of the record came within 10 ps of zero offset for the tap's delay. The still load stages sit with their inputs at mid-rail, where each has its full gain. Fix: the bias deck guesses each still output at mid-rail by `.nodeset`, which leaves the solution at the preset unchanged (vsn 0.37269 V at ff and code 21 with and without it), and the reader takes the tap's delay from the two periods nearest zero when none lies within 10 ps, since that delay moved by under 1 ps over 95 ps of offset in that record. At ss the model's 20 ps step from the rest point reached -40 ps, past the early record's end at -36 ps, and the step response stopped. Fix: a step that leaves the measured curve takes the curve's slope through zero on its side for beta, says so on stderr, and prints `steps_on_curve = 0`. On the cells as built both steps stay on the curve at every corner, and the figures are unchanged.

**Weak injector's preset outside its hold range.** Once the correction decks held the divider and the reference through their operating point, the quarter-size injector's `model` bench at ff in the sign-off run stopped in the jitter report, as the kicked ring at the preset ran 0.108 % from 4.0 GHz and that curve held only 0.097 % late and 0.065 % early, so the model found no rest point and the fault went uncaught. Fix: where the preset's error lies outside the hold range, the model takes the step at the code of the preset's band that the injection holds nearest the target, as tracking would step to it, moved by the kicked ring's own offset from the tuning table, and prints `held_code` and `preset_held`. Where no code is held, the curve's slopes through zero stand in for beta. On that run's files the report gives code 14 and 1.38 MHz, and on the clean run's files at tt and ff the preset is held and the figures are unchanged.

## Decks that stop short

A deck that needs a second attempt costs its first attempt's CPU and hides a stop that may come back at another corner, so every deck of the sign-off run is meant to reach its end at its first attempt at tt, ss and ff, the planted faults included. The retry ladders stay as a guard, and the bench prints every retry.

### Tuning decks

In the sign-off run the model bench's tuning deck `tuning_b` at ff (range 0, code 63) retried its operating point. The cause and the fix, guesses of every buffer and stack by `.nodeset`, are in Ring (Failures met).

### Correction deck with the quarter-size injector

The correction steps deck of the quarter-size injector's copy at ff stopped with 2 ps steps at 14.3144 ns in the last sign-off run (run folder `build/signoff/ilcm/faults/injector_quarter/run/spec/model/ff` of its clean clone, timestep too small, trouble with node `ref_pad`, preset range 3, band 5, code 39), 222 ps after the reference's rising edge began at the pad, and ran to its end with 1.5 ps steps. That deck, run again by hand to 14.5 ns with its own frozen cells (run folder `build/work/refpad`), stopped at the same time.

| trial on that deck | result |
|---|---|
| as run, KLU, 2 ps steps | stops at 14.3144 ns. With `set ngdebug`, ngspice names `ref_pad` as NaN at every attempt |
| a 1 kohm, 1 fF probe from `xilcm.tap4`, placed ahead of `ref_pad` in the node list | stops at the same time, with the probe named as NaN |
| `rshunt=1e12` | stops at the same time, with the receiver's middle node named as NaN |
| `rshunt=1e10`, on the steps deck of the sign-off run of commit `7e364ff` with the patch applied | stops later, at 38.28 ns, with `ref_pad` named as NaN |
| the default sparse solver in place of KLU | runs to 14.5 ns |

At the stop the reference pad sits at the supply within 1 µV, with 1e-11 A in the source resistor, and nothing moves there. The late clock `sclk_l` is rising (0.06 to 0.36 V over the last 2 ps step), the late sampler's nodes `xl`, `yl` and `pl` are pushed 36 to 57 mV above the supply, and the plates of band capacitors 6 and 7 in one ring stage and one replica stage sit 25 to 52 mV above it, as on the loop decks' stops (Ring and loop bench, Loop deck stops at ff).

At the stop every node that the solve reaches holds NaN, and ngspice names the first node of its node list that holds NaN. `ref_pad` is the first node after `vdd`, `vring` and `source`, which sources set, so the reference's source, route and receiver are not the cause. The sparse solver moved the stop but did not remove it: the whole faulted bench at ff with the sparse solver in the correction deck (`build/work/fault_ff2`) stopped at 50.3344 ns, 192 ps after a reference edge began at the pad.

The stopped deck was made again from the sign-off sources of commit `b0ced34` with the patch applied (`tclsh bench/correction.tcl ff 3 5 39` through `signoff sim` with a configuration that lists it), and it stopped at 14.3144 ns as before. Copies of it were run by hand to 15 ns, and two to their end, one option each.

| option on the stopped deck | result |
|---|---|
| `method=gear` | stops at 14.3144 ns, as with trap |
| `trtol=1` | stops at 14.3144 ns |
| `pivrel=0.1`, `pivrel=0.01`, `pivtol=1e-10` | each stops at 14.3144 ns |
| `abstol=1e-14` | stops at 6.2105 ns, at the top corner of the reference's first rising edge, with the trouble named at `vinject#branch` |
| `gmin=1e-11` | passes 15 ns, and run to its end stops at 50.3344 ns, the time at which the sparse solver stopped |
| `reltol=1e-4` | passes 15 ns, and run to its end stops at 38.3039 ns |
| `itl4=40`, `itl4=100` | each stops at 14.3144 ns |

Made again from commit `cbc6a27` with the patch (`dbg13/runs/a`, not kept), the deck stopped at 14.3144 ns, and with `set ngdebug` to 14.33 ns it shows where the solve breaks. KLU's refactoring with the old pivot order finds the matrix singular at the failed step, and the fresh factorization that follows finds it singular at the column of `xring.xstage3.plate6`, one of the switched-in band plates, at every smaller step down to 2.5e-24 s. That plate's switch pair and band capacitor, evaluated alone at the last accepted point's node voltages, give finite currents and finite admittances (`op` and `ac` of the three devices), so the NaN comes from a Newton iterate of the failed step, not from the point that it starts from. The stop does not move with the integration method or the truncation tolerance, so it is not trap ringing, and raising the iteration limit did not help, so the step does not fail for want of iterations.

Why a stop is final comes from ngspice's source: after a Newton failure the transient loop cuts the step by eight without restoring the last accepted solution, and the OSDI devices, every transistor of the kit, are evaluated at the solver's last iterate, where ngspice's built-in devices predict their voltages from the accepted points. One NaN iterate therefore reaches every smaller step.

What the failed steps have in common is the late clock's rising edge. The failed step at 14.3144 ns starts with `sclk_l` at half the supply, and the trials above moved the stop to other late clock edges, 190 to 220 ps after a reference edge. From 20 to 80 % of the supply that edge takes 2.9 ps at ff, 3.8 ps at tt and 5.2 ps at ss (correction steps decks through `signoff sim`, the faulted one at ff and clean ones at tt and ss), so a 2 ps step crosses it in 1.5 steps at ff against 1.9 at tt.

Fix: every deck whose reference fires the detector's clocks, the correction steps decks and the `loop` bench's step and resting decks, starts at 1.5 ps at ff (`detector_ladder`), which crosses that edge in as many steps as 2 ps does at tt. The reference's corners stay on the 2 ps grid, on which every retry at 1.5 ps had run, so the faulted deck at ff is the deck that ran as its second attempt before. In the whole sign-off run of commit `acde6f4` every deck, the planted faults' included, reached its end at its first attempt. Where the NaN iterate starts, in a device's evaluation or in the factorization, was not found. The smaller step also moved the loop's figures at ff, and the spur at every corner depends on the step (ring and loop bench notes, Figures against the time step).

| run, at ff | result |
|---|---|
| faulted `correction` bench, 1.5 ps steps, reference corners on a 1.5 ps grid (`dbg13/runs/b`) | ran to its end at its first attempt, but the early side of the curve reached only -3.1 ps from zero, short of the 10 ps that the reader needs, so it gave no curve. With the corners on the 2 ps grid, the early side reached past -10 ps. The weak injector's curve at ff sits on that edge, which the finding on the weak-injector fault in the design review asks the model to read |
| faulted `correction` bench as committed (`dbg13/runs/c`) | ran to its end at its first attempt at 1.5 ps, in 496.6 CPU-s, and printed the curve of the second attempt before to every digit (`beta_late` 0.086599, `beta_early` 0.14847, `hold_late_pct` 0.1088, `peak_early_offset_ps` -14.649). The same deck made from the sources before the fix (`dbg13/runs/a`) stopped at 14.3144 ns after 75.7 CPU-s and ran at 1.5 ps in 467.9 |
| clean `loop` bench as committed (`dbg13f/runs/ff`) | every deck reached its end at its first attempt, the correction steps, step and resting decks at 1.5 ps, in 21.7 CPU-minutes for the bench. The spur read -40.10 dBc and the model agreement 23.2 %, where 2 ps steps had read -42.5 dBc and 4.4 % (ring and loop bench notes, Figures against the time step) |

Not taken:

| change | reason |
|---|---|
| `.options xmu=0.49` on the correction decks | ran the stopped deck to its end at 2 ps, but moved the step response's beta by 12 times a tenth of its margin on the clean bench at tt (below) |
| the default sparse solver on the correction decks | moved the faulted deck's stop at ff to 50.3344 ns (above). On the stopped deck to 14.3 ns, run side by side, it took 68.5 CPU-s against 65.6 with KLU |
| `.options cshunt=1e-19`, 0.1 aF from every node to ground beyond its wire load | ran the stopped deck by hand to 14.5 ns, and the faulted bench's steps deck at ff to its end at 2 ps in one attempt (`build/work/fault_ff3`), but that curve's offsets spanned only -2.8 to +87.2 ps, short of the 10 ps of each sign that its reader needs, and the bench gave no bandwidth. The clean bench was not run with it |

Both runs below are the clean `model` bench at tt through `signoff sim`, without the option (`build/work/model_tt_base`) and with it (`build/work/model_tt_xmu`, from a copy of the tree with the option in the correction deck). The margin of beta is to 0.32 and 0.36, and that of the hold range to 0.45 %, from the architecture's injection and tracking rules.

| figure | without | with `xmu=0.49` | a tenth of the margin |
|---|---|---|---|
| `rj_ps` | 2.57173 | 2.57295 | 0.143 |
| `bw_mhz` | 17.0812 | 17.0633 | 0.708 |
| `lock_us` | 17.232 | 17.232 | 0.277 |
| `beta_early`, `beta_late` (step response) | 0.35015, 0.34903 | 0.36216, 0.34874 | 0.0010, 0.0011 |
| `curve_beta_early`, `curve_beta_late` | 0.35944, 0.34516 | 0.35521, 0.34739 | 0.00006, 0.0015 |
| `hold_early_pct`, `hold_late_pct` | 0.4774, 0.3991 | 0.4725, 0.3984 | 0.0027, none (under 0.45) |
| `tdz_ps`, `window_offset_ps` | 13.828, 11.578 | 13.808, 11.447 | none (outside 15.0 to 16.5 and 2) |
| `detector_tdz_ps`, `detector_offset_ps` | 14.939, 16.434 | 14.975, 16.361 | |
| correction steps deck, CPU-s | 384.2 | 333.1 | |

Every deck of both runs reached its end at its first attempt with 2 ps steps. The two runs shared the machine with other benches, so the CPU of one deck is not comparable between them.

### Runs

Every run is one bench through `signoff sim` at one corner, with the tuning decks' guesses and the correction deck as committed. The faulted runs are the `model` bench in a copy of the tree with `tests/faults/injector_quarter.patch` applied. A retry is any line of the bench's command log that reports one, an attempt count over 1 or a step other than 2 ps, or a deck started twice in its deck log.

| bench | corner | run folder | retries | figures |
|---|---|---|---|---|
| `ring` | tt | `build/work/ring_tt1` | none | see the ring notes |
| `ring` | ss | `build/work/ring_ss1` | none | see the ring notes |
| `ring` | ff | `build/work/ring_ff1` | none | see the ring notes |
| `model` | tt | `build/work/model_tt_base` | none | `rj_ps` 2.57173, `bw_mhz` 17.0812, `lock_us` 17.232 |
| `model` | ss | `build/work/model_ss1` | none | `rj_ps` 1.67451, `bw_mhz` 17.9195, `lock_us` 17.232 |
| `model` | ff | `build/work/model_ff1` | none | `rj_ps` 2.79197, `bw_mhz` 20.3054, `lock_us` 17.232 |
| `model`, quarter-size injector | tt | `build/work/fault_tt1` | none | `bw_mhz` 5.76205 (row missed, as the fault must), `lock_us` 17.232, `rj_ps` 4.52029 |
| `model`, quarter-size injector | ff | `build/work/fault_ff1` | `correction_steps` stopped at 14.3144 ns with 2 ps steps and ran with 1.5 ps | `bw_mhz` 1.14294 (row missed, as the fault must), `lock_us` no value, `rj_ps` 11.3661 |

The model bench read the same `rj_ps`, `bw_mhz` and `lock_us` as runs tt8 and ff4 above at tt and ff, to the digits printed there. The faulted run at ff spent 89.6 CPU-s on the attempt that stopped, besides 485.4 CPU-s on the one that ran. The loop, dj and spacing benches, the faulted spacing bench and the faulted model bench at ss were not run.

## Not run

On the cells as built the bench ran end to end at tt, ss and ff in the sign-off run, and through `signoff sim` at each corner with the correction curve beside the noise decks, with the same figures. With the quarter-size injector it ran end to end through `signoff sim` at tt and ff and printed 4.16 and 2.52 MHz. At ss that run stopped in the step response before the fix that takes the curve's slope, and the step response of its files with the fix gives 4.54 MHz. The bench has not run at the crossings or with doubled wire loads. The noise of the reference buffer, pulse generator and injector is not in the model. The noise fix is built (Bias noise and its fix, Built). On the last cells the bench ran end to end at tt and ff through `signoff sim`, and at every corner in the sign-off run.

The shortened bench ran end to end through `signoff sim` at tt (tt5, tt6, tt7), ss (ss3) and ff (ff3), and in the whole sign-off run of commit `acde6f4` at every corner, clean and with the quarter-size injector, every deck at its first attempt. Only tt has a long run beside it. It has not run at the crossings or with doubled wire loads.
