# Pulse generator and injector

`pulsegen` turns each rising edge of the reference into one gate pulse for the injector and two sampling clocks for the SPD. `injector` pulls ring node n0 towards vss while its gate is high. The gate rises and falls on ramps whose currents are mirrored from the ring's `vsp` and `vsn` into the switch's gate and a 0.4 fF capacitor beside it, and the injector's current is capped by a device on `vsn`, so the injector's current rises over about 100 ps, peaks and falls again over about 100 ps. The correction then stays within 10 % of a straight line to about 40 ps from zero error at tt with ideal `vsn` and `vsp`, and on the full circuit at tt to about 35 ps on the late side and 60 ps on the early side, and the hold range is set by the current's peak, not by an edge time. `bench/inject_check.tcl` measures both cells with the ring on schematic transistors, and `bench/correction.tcl` measures the correction curve of the whole `ilcm` for the model.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `injector` | vss vsn pulse node | 2 | NMOS switch (gate `pulse`) over an NMOS starved from `vsn`, from the ring node to vss |
| `pulsegen` | vdd vss ref inj_en vsn vsp band1..band7 pulse sclk_e sclk_l | 126 | input inverter (2), eight replica `ring_stage` (88), gate pulse logic (10), ramp driver (4), clock inverters (6), four `outbuf` copies on the clocks (16) |

### injector

| device | size | reason |
|---|---|---|
| switch | 50 fins, 21 nm | limits the current while its gate ramps through 0.2 to 0.4 V, so its size and the ramp set beta |
| starving device | 130 fins, 84 nm | the ring's starving length and gate, so the peak current is 130/240 of a ring stage's starving current at every band, code and corner, and sets the hold range |

The switch sits above the starving device, so the ring node sees one drain. The ring carries four dummy copies, one on each other node, so every node carries the 50-fin drain.

### pulsegen

The reference passes one inverter into a chain of eight `ring_stage` instances on the ring's `vsn`, `vsp` and band lines. On a rising reference edge the odd taps rise and the even taps fall, one ring stage delay apart.

| signal | made from |
|---|---|
| `sclk_e` | tap 4 through one inverter with a low trip point and 2.0 fF, then two `outbuf` copies |
| `sclk_l` | tap 5 through two inverters with 3.3 fF on the second, then two `outbuf` copies |
| gate pulse logic | `tap2` low and `tap8` high and `inj_en` high, one NAND and one NOR and an inverter, sharp edges |
| `pulse` | the ramp driver, a current-starved inverter with 5 fins on `vsp` at 84 nm and 3 fins on `vsn` at 94 nm, and 0.4 fF on the gate |
| `inj_en` low | holds the NAND output high and so the gate low, the clocks keep running |

The ramp driver charges the injector's gate from `vsp` and discharges it from `vsn`, so the ramps follow the ring's current over corners and codes. The gate pulse logic lasts six replica stages, about 0.58 ring periods. Before the gate capacitor was added the gate turned near 0.42 V at tt, just above where the switch hands the current to the starving device, so the injector's current is close to a triangle with a short top. The capacitor slows both ramps, which lowers beta and straightens the early side of the curve, and it follows `cscale`, so it slows the ramps most at ss, where beta was highest. The falling ramp's device is 94 nm long, about a tenth weaker than a mirror at the ring's length, which moves the zero-error rest point along the curve to where both sides have nearly the same slope at tt. The gate's ramps do not follow the band, whose capacitors the driver does not see, so at band 0 they are longer and at band 7 shorter in ring periods than at the band used for 4.0 GHz.

The SPD samples n4 behind its tap buffer, so each clock passes two `outbuf` copies and the window moves with the buffer over corners and supply. Tap 5 carries 5 fF, tap 2 5 fF and tap 8 5 fF in place of a next stage, the other taps 0.5 fF.

## Correction curve

`python3 -m nukilcm.correction RECORD... --vdd V --corner C --output OUT.json` reads ngspice `wrdata` records (`wr_vecnames`, `wr_singlescale`, vectors `ref n4 tap4 sclk_e sclk_l`, and `early late` when present) of reference phase steps and writes the correction curve of the shared contract.

| step | method |
|---|---|
| ring period | mean period of n4's rising edges from `--free-from` to the first reference edge, while the ring runs free |
| phase of a period | n4's rising edges in the quiet part of the period before the window, carried forward to the window centre (the mean of the two clocks' rising edges) at the free-running period, so that the period's own pulse has not touched them. Unwrapped on the count of ring edges, 16 a period |
| correction of a period | x - x_next - (P - 16 T), with P the interval to the next window and T the ring period |
| zero-error point | a straight line through the points within 12 ps of the record's rest gives a guess, and the two points that bracket it give the zero |
| repeated offsets | points whose offsets agree to 0.1 fs are merged into their mean, so that the offsets ascend |
| beta each side | slope through zero of the points between zero and 20 ps of that sign |
| hold each side | largest correction of that sign over the reference period, in percent |
| tdz and window offset | half the clock interval, and the window centre minus the tap's edge carried to the zero-error point |
| rest after the reference | the window centre's median delay after the reference buffer's rising edge plus the zero-error point, within one ring period, which is n4's first rising edge after the reference edge at zero error |
| detector window | `early` and `late` read 1 ns after each window. Each edge of the window lies midway between the largest offset without the output and the smallest with it, and the detector's offset is the mean of the two edges |

The detector's window checks the clocks' window against what the samplers decide. Its edges are only as fine as the offsets that the steps reach, a few picoseconds near 15 ps.

It fails on a missing or unreadable record, a missing vector, a slipped cycle, a record whose offsets reach less than 40 ps of either sign, fewer than two points near zero, a detector output that never changes, or `late` reading below the offsets where `early` reads. Beside the contract's keys it writes the record's frequency error, where each peak lies and the detector's window, and it warns when a peak is the record's largest offset, where the hold is a lower bound.

`bench/correction.tcl` provides `correction_curve {settings preset}` for the model bench. It builds the `ilcm` without its divider, with the preset's range, band and code from sources, injection on, a 100 ohm reference with 40 ps edges, 8 fF on each phase and the bias and DAC at their operating point. The operating point is solved with the ring held mid-swing, not taken under `uic`. A free-running run of about 6.4 ns gives the ring's period from 4 ns on and places the first reference edge 185 ps before an edge of n4, about 15 ps late of the rest at tt. One deck then runs the reference at 16 times that period for two periods, moves it 0.25 ring periods early for seven, so that the ring lags it, and returns it for seven, so that the ring leads it. The deck is one ngspice process of about 71 ns, about 4.7 CPU-minutes at tt. Both decks use the KLU solver, which ran the free-running deck in 30.9 CPU-seconds against 38.8 with the default solver, with n4's edges within 0.14 fs of each other. A deck whose operating point fails as written, with `noopiter` and with 50 gmin steps runs under `uic` with the supplies preset, and then the free-running run lasts about 60 ns and gives the period from 56 ns on, since under `uic` the bias filter's kick takes tens of nanoseconds to die away (Failures met). A steps deck whose measurement finds a slipped cycle runs again with steps of 0.2 and then 0.15 ring periods, from the options and time step that ran the first. Every attempt prints its options and step, keeps its log under the attempt's name, and the deck that reached its end prints `NAME_step_ps` and `NAME_attempts`.

The divider is left out because no figure of the curve needs it. Its four clock devices stay on tap2 with tap2's route, as in the dj bench's short decks, and every other block of the top level stays whole in a subcircuit placed as `Xilcm`, so that n4, tap4 and the clocks keep their names. The operating point holds only the ring and the reference, and it solved at the first attempt at tt and at ff. Against the top level with the divider in reset, the curve cost 12 % less CPU at tt and 18 % less at ff, and `bw_mhz` moved by 0.02 MHz at tt and 0.14 MHz at ff (Results, Curve without the divider).

The bench prints `rest_lead_ps`, n4's first rising edge after the reference edge at the pad at zero error, for the loop bench's runs that start in lock. It is the curve's rest after the reference buffer's edge plus that buffer's median delay from the pad in the steps record (`reference_delay_ps`). It was first the mean lead over the periods before the step, which still hold the start's settling: 177.5 ps at tt in the long deck, whose ring stood 6.8 to 12.2 ps late of its zero-error point in those periods, against 170.7 ps from the curve in the short one.

The reference follows the ring's own period because the `ilcm` runs about 0.1 % away from the tuning decks' frequency at the same codes (tt, range 2, band 4, code 24), so a reference at 4.000 ns would take the curve at a frequency error. A late step of 0.32 ring periods threw the ring onto the next cycle at tt, since the late correction falls to zero near 85 ps on the full circuit.

`tclsh bench/correction.tcl ?CORNER RANGE BAND CODE ...?` runs the same procedure as a bench, through `signoff sim` with a configuration that lists it. A corner given with its range, band and code runs at that preset, and any other corner takes `preset_codes` for 4.0 GHz as the model bench does. It prints the preset and the curve's figures.

## Bench

`tclsh bench/inject_check.tcl CORNER ?MODE?` (tt, ss or ff) writes its decks, logs and waveforms into `build/inject_check/CORNER/` and runs at most two ngspice processes at a time, one thread each. `vsn` and `vsp` are ideal with equal overdrive, `vsn` set by a secant search for 4.000 GHz at the corner's band (tt 3, ss 7, ff 0).

| mode | decks | result |
|---|---|---|
| check | pulse width at bands 0, 3 and 7, then +20 and -20 ps steps, 29 periods | `results.txt` |
| curve | one step of 0.32 ring periods of each sign, 3 and 12 periods | `correction.json` |
| hold | a constant reference error a deck, 0.40, 0.45 and 0.50 % of each sign, 24 periods, ring started at rest | `hold.txt` |
| sweep | -0.20 to +0.20 % in 0.04 % steps from two starting phases, 28 periods | `sweep.csv` |

`make hold CORNER=tt` runs the hold mode. A record held when its phase moved less than 0.5 ps in each of its last three periods, slipped when its phase left its start by half a ring period, and is still moving otherwise, which counts as not held. The hold range of a side is the largest error held with every smaller one of that side held. Pulse widths are taken at half the gate's own peak, since the gate turns below vdd.

### Window bench

`tclsh bench/window_check.tcl CORNER` (tt, ss or ff) measures the detector's window in lock at zero error at ratios 14, 16 and 18, on the `ilcm` without its divider as the correction curve builds it (`correction_deck`), with the bias, DAC, reference buffer, pulse generator, injector, tap buffer, detector and phase buffers into 8 fF. Its decks, logs and records go to `build/window_check/LABEL/`, one folder a ratio, and it runs two ratios side by side with one ngspice process each. It takes `-ratios`, `-presetN R,B,C` to skip the preset search of ratio N, `-periods`, `-tag`, the crossing options of the other check benches and `-jobs`.

| step | method |
|---|---|
| preset | `preset_codes` for N times 250 MHz, as the model bench finds its preset, one ratio after another. A preset given by hand fails the run unless its ring runs within 3 % of N times 250 MHz |
| free-running run | the reference at the preset's nominal period and `inj_en` low, so that the pulse generator runs but does not inject, about 14 ns. The ring's period is the mean of the tap's rising edges over the last two reference periods |
| settled run | the reference at N times that period, injection on, ten periods. The first reference edge is placed so that the tap's edge meets the clocks' centre in the free-running run |
| detector offsets | the `spd` alone, one instance for each data edge, with ramps of the settled run's 20 to 80 % times on the data and the clocks. Each sampler starts from the state it holds in lock (both outputs low). A sweep in 1 ps steps over 10 ps either side, then one of 0.05 ps steps over 1 ps around each switch point. The offset is the data edge's mid crossing minus the clock's at the switch point |
| window | `python3 -m nukilcm.window` on the settled record |

`nukilcm.window` takes each clock's rising mid crossing after the reference edge plus its sampler's offset as the window's edges, and the tap's rising edge nearest their middle as the data edge. `tdz` is half the interval and the centre is the window's middle minus the data edge, positive when the window is late. It reads the last reference period and fails when the tap's edge moved by more than 0.25 ps against the reference over the two periods before, when a period does not hold N ring cycles, when the late edge lies before the early one, or on a missing or unreadable record. It also prints each phase's periodic displacement, the edge of the last period furthest from the straight line through that node's other edges, negative when early, and the pulse's width at half its own peak and n0's falling edge after the pulse's half-peak crossing. Its tests (`python3 -m pytest -q tests/test_window.py`) read synthetic records in `tests/cases/window_settled.data` and `window_garbled.data` and made in the test.

## Results

### Loaded replica stages, not in the cells

A pulse generator whose replica nodes carry a ring node's devices was built and run on the schematic, and is not in the cells, because it raised the loop bench's CPU at tt from 17.4 to 23.6 CPU-minutes and the model bench's from 8.5 to 9.9, which the sign-off budget of the architecture (Budgets) does not hold, while its window still missed the plan away from ratio 16 at tt.

Its reference passes one inverter into a chain of seven `ring_stage` instances. Each tap carries what a ring node carries: a `phasebuf` into the specified 8 fF, an `outbuf` into a tap's 1 fF route, an `injector` with its gate at vss and a ring node's 1 fF route, all scaled by `wire` where the ring's are, and the last tap also a ring stage's inverter devices. The gate pulse runs from `tap2` low to `tap7` low, a NOR into a NAND with `inj_en`, five replica stages. Each clock passes copies of the NOR, the NAND and the ramp driver, with the inputs that the pulse holds static tied to their levels at the pulse's start, then a gate load of NMOS fins with source and drain at vss that sets its edge between two taps (38 fins on `sclk_e` from `tap2`, 19 on `sclk_l` from `tap4`), and then one `outbuf`, as the tap of n4 passes one. The cell held 295 devices against the present 238.

#### Window

Schematic transistors, window bench (`tclsh bench/window_check.tcl CORNER -tag v2`), wire loads at 1, on the loaded replica design. tdz is half the window, the centre is the window's middle minus the tap's edge of n4 at the detector, positive when the window is late, both with each sampler's own offset. The displacement is the larger of ph3's and ph4's, negative when early. The targets are those of the architecture (Blocks, pulsegen): tdz 0.060 to 0.066 T and the centre within 0.008 T.

| corner | ratio | preset range, band, code | T | tdz | tdz / T | centre | centre / T | ph3, ph4 displacement | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 2, 3, 35 | 285.55 ps | 18.46 ps | 0.0646 | -7.45 ps | -0.0261 (not met) | -12.1 ps | `build/window_check/tt_tagv2/ratio14` |
| tt | 16 | 3, 4, 30 | 249.96 ps | 15.81 ps | 0.0632 | +0.39 ps | +0.0015 | -9.2 ps | `build/window_check/tt_tagv2` |
| tt | 18 | 3, 6, 40 | 221.84 ps | 13.24 ps | 0.0597 (not met) | +11.47 ps | +0.0517 (not met) | -6.3 ps | `build/window_check/tt_tagv2/ratio18` |
| ss | 14 | 2, 3, 30 | 285.49 ps | 18.62 ps | 0.0652 | -1.25 ps | -0.0044 | -10.6 ps | `build/window_check/ss_tagv2/ratio14` |
| ss | 16 | 3, 4, 49 | 249.61 ps | 16.19 ps | 0.0649 | +3.57 ps | +0.0143 (not met) | -8.3 ps | `build/window_check/ss_tagv2/ratio16` |
| ss | 18 | 3, 7, 28 | 222.01 ps | 13.18 ps | 0.0594 (not met) | +14.57 ps | +0.0656 (not met) | -5.5 ps | `build/window_check/ss_tagv2/ratio18` |
| ff | 14 | 2, 5, 43 | 277.95 ps | 17.56 ps | 0.0632 | -7.81 ps | -0.0281 (not met) | -13.7 ps | `build/window_check/ff_tagv2/ratio14` |
| ff | 16 | 3, 5, 45 | 249.95 ps | 15.82 ps | 0.0633 | -5.29 ps | -0.0212 (not met) | -11.7 ps | `build/window_check/ff_tagv2/ratio16` |
| ff | 18 | 3, 7, 46 | 221.94 ps | 13.10 ps | 0.0590 (not met) | +11.73 ps | +0.0529 (not met) | -7.8 ps | `build/window_check/ff_tagv2/ratio18` |
| tt, cells before | 16 | 3, 4, 30 | 249.96 ps | 14.10 ps | 0.0564 (not met) | +12.43 ps | +0.0497 (not met) | -6.5 ps | `build/base/build/window_check/tt_tagbase` |

At ff the preset search for ratio 14 failed its tuning deck's operating point at range 2, band 7, code 63 with every option, in a deck that holds only the ring, the bias and the DAC (first run in `build/window_check/ff_tagv2`), so ratio 14 took its preset by hand (`-preset14`), and its ring ran at 3.598 GHz, 2.8 % above 3.5 GHz. Ratios 16 and 18 took the preset search. The ff, ratio 16 run ended with the tap's edge still moving 0.30 ps a period, over the bench's 0.25 ps, so its figures were read from its record with a limit of 0.5 ps, and ratios 14 and 18 ran with 13 periods (`-periods 13`). The window depends on the preset only through T and the band, since the reference follows the ring's own period.

The tt, ratio 16 run read the samplers' offsets at +0.425 and +1.125 ps, and its settled run moved the tap's edge by 0.07 ps in its last period. The other runs settled to 0.25 ps a period within their periods. The bench starts each run with the tap's edge on the clocks' centre, so a window far off the edge, as on the cells before, settles last. Against the cells before at tt, ratio 16 the centre moved from +12.43 to +0.39 ps and tdz from 14.10 to 15.81 ps. At ratio 16 the centre lies at +0.39, +3.57 and -5.29 ps at tt, ss and ff, a spread of 8.9 ps, against +11.6, +22.8 and +8.1 ps, a spread of 14.7 ps, on the cells before (model bench, Failures met). From ratio 14 to ratio 18 the centre moves by 19 ps at tt and ff and 16 ps at ss, and tdz falls below 0.060 T at ratio 18, since the clocks do not follow the band (Open problems). Of the nine runs, the centre meets 0.008 T at tt, ratio 16 and ss, ratio 14, and tdz meets 0.060 to 0.066 T at ratios 14 and 16 at every corner. A ratio's free-running deck took 84 to 122 CPU-s, its settled deck 244 to 438 CPU-s (ten periods, thirteen at ff for ratios 14 and 18) and each of its three detector sweeps 21 to 69 CPU-s, and the whole bench 22 to 26 CPU-minutes a corner with its preset searches.

#### Loop bench

`signoff sim signoff/ilcm.toml loop --corner tt` on the commit before this change (run `build/work/loop_before`) and on the loaded replica design (run `build/work/loop_after`), each run alone with the other engineers' benches on the machine. Schematic transistors, wire loads at 1, preset range 3, band 4, code 30 in both.

| figure | cells before | loaded design | target |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| `spur_dbc` | -47.48 dBc | -39.82 dBc | -30 dBc or less |
| `bw_err_pct` | 8.44 % | 7.07 % | 20 % or less |
| `power_mw` | 2.277 mW | 2.295 mW | 6.5 mW or less |
| loop bandwidth, up and down step | 18.01, 16.71 MHz | 19.67, 17.80 MHz | |
| model bandwidth, up and down step | 17.60, 15.41 MHz | 18.44, 16.62 MHz | |
| beta, late and early side | 0.3452, 0.3594 | 0.3515, 0.3871 (not met) | 0.32 to 0.36 |
| hold range, late and early side | 0.399 %, 0.477 % | 0.395 % (not met), 0.557 % | 0.45 % |
| window from the curve's clocks, tdz and centre | 13.83 ps, +11.58 ps | 15.48 ps, -0.50 ps | |
| resting run at code 31 | -42.25 dBc, not held | -30.55 dBc, not held | |
| resting run at code 30 | not run | -39.82 dBc, held | |
| correction curve, free-running and steps decks | 31.0, 389.5 CPU-s | 48.1, 533.2 CPU-s | |
| loop decks, step and resting | 408.4, 149.0 CPU-s | 429.7, 171.6 and 149.7 CPU-s | |
| `bench_cpu_min` | 17.38 | 23.63 | |

Both hold ranges of the cells before and the early one of the loaded design are lower bounds at the largest offset the curve reached. The window of the curve's clocks leaves out the samplers' offsets, which move it about 0.8 ps late at tt (buffers and detector notes, Offsets in lock), so it agrees with the window bench's +0.39 ps. With the window on the tap's edge the ring rests inside the window at code 30, so the loop bench now holds a resting run there and takes its spur, -39.82 dBc, where on the cells before no resting run was held and the row took the step runs' -47.48 dBc. The early side's beta rose from 0.359 to 0.387, over the plan's 0.36 and the 0.38 of the cells before, and the late hold fell by 0.004 %, as the longer pulse moves the rest along the curve (Open problems). The bench's CPU grew by 6.25 CPU-minutes, of which 2.5 are the resting run at code 30 that it did not run before and 2.4 the correction curve's steps deck. The two runs shared the machine with different loads, and the model bench's pair below, run one after the other, gives the steps deck 22 % more.

#### Loop bench at ss

`signoff sim signoff/ilcm.toml loop --corner ss` on the loaded replica design (run `build/work/loop_after_ss`), preset range 3, band 4, code 49. The bench was not run at ss on the cells before here, whose spur there was -29.9 dBc in the last sign-off run.

| figure | loaded design | target |
|---|---|---|
| locked | 1 | 1 |
| `spur_dbc` | -37.36 dBc, resting run at code 48, held | -30 dBc or less |
| resting run at code 49 | -30.70 dBc, not held | |
| `bw_err_pct` | 3.24 % | 20 % or less |
| loop bandwidth, up and down step | 19.64, 19.07 MHz | |
| `power_mw` | 2.168 mW | 6.5 mW or less |
| beta, late and early side | 0.3679, 0.3765 (not met) | 0.32 to 0.36 |
| hold range, late and early side | 0.422 % (not met), 0.540 % | 0.45 % |
| window from the curve's clocks, tdz and centre | 15.72 ps, +2.83 ps | |
| correction steps deck | 388.6 CPU-s | |
| `bench_cpu_min` | 19.69 | |

#### Model bench

`signoff sim signoff/ilcm.toml model --corner tt` on the loaded replica design (run `build/work/model_after`) and then on a copy of the commit before this change (run `build/work/model_before`, from `build/base`), one after the other. Schematic transistors, wire loads at 1, preset range 3, band 4, code 30 in both.

| figure | cells before | loaded design |
|---|---|---|
| `bw_mhz` | 17.08 MHz | 20.06 MHz |
| `rj_ps` | 2.572 ps | 2.546 ps |
| `lock_us` | 17.232 us | 17.232 us |
| correction curve, free-running and steps decks | 26.7, 306.5 CPU-s | 30.7, 375.0 CPU-s |
| `bench_cpu_min` | 8.50 | 9.85 |

The model's bandwidth rose with the early side's beta and stays inside the specification's 10 to 25 MHz. The steps deck took 22 % more CPU for 11 % more devices in its circuit (the `ilcm` without its divider, 505 devices before and 562 after).

#### Findings

**Window does not follow the band.** At tt the window sits on the tap's edge at ratio 16 (+0.39 ps) but 7.4 ps early at ratio 14 and 11.5 ps late at ratio 18 (Results, Window). Over the three ratios at tt the tap's edge at rest lies 17 ps plus 0.686 T after the reference buffer's edge, to within 0.8 ps, while the window's middle lies 94 ps plus 0.389 T after it. The data's timing follows the ring, since the ring rests where the pulse's two ends balance, but each clock passes about 80 ps of gating, driver copy and `outbuf` after its tap, and the driver copy's gate load follows the ring's current but not its band capacitors. The presets change band between the ratios (3, 4 and 6 at tt), so the clocks move by 0.39 T where the data moves by 0.69 T. A window that follows the band needs clocks whose delay after the reference is replica stages and one `outbuf` with little else. Counted in stages from the same fit and leaving its 17 ps aside, the tap's edge lies 6.9 stages after the reference, so the early clock is wanted near 6.2 stages and the late one near 7.5, both rising into their `outbuf`, and the first stage's own delay, which is longer for its sharper input, moves all three alike. Tap 7 and a branch stage off tap 6 carrying about half a node's load more give the late one. No single stage gives the early one, so it needs two branch stages off tap 5 or an interpolation between taps 5 and 7. That design was not tried, and it would not pass the pulse's gating, so the window's cancellation of the gating over corners would rest on that gating being small against the ring's stages.

**Pulse displaces ph3 and ph4 further.** At rest at zero error the rising edges of n1 and n3 (ph3 and ph4) arrive 9.2 and 8.8 ps early once a reference period at tt, ratio 16, 6.3 to 12.1 ps over the three ratios at tt and 8.3 to 10.6 ps at ss, against 6.2 and 6.5 ps on the cells before (window bench, Results, Window). n0 falls 55.5 ps after the pulse's half-peak crossing at tt, ratio 16, against 45.7 ps before, and the pulse is 240 ps wide at half its peak against 224 ps, since five loaded replica stages last longer than six unloaded ones did and the gate's peak is higher. Over the runs the displacement is 0.14 to 0.18 of n0's fall after the half-peak crossing, so a pulse that starts on n0's natural falling edge needs a shorter pulse with steeper ramps, and with it a new balance of beta and the hold range on the injector as it stands. It was not tried, because the correction curve that gives beta and the hold range takes a loop or model bench run for each attempt.

**Beta on the early side.** On the loaded design the correction curve at tt reads beta 0.352 late and 0.387 early (Results, Loop bench), against 0.345 and 0.359 before, so the early side is over the plan's 0.36 and over the 0.38 that the cells before reached. The pulse of five loaded stages is 16 ps longer at half its peak than the six unloaded ones were, and n0 now falls 55.5 ps into it against 45.7 ps, so the ring rests further along both ramps. A shorter pulse, or a slower falling ramp as the 94 nm device gave before, moves the rest back. Either moves the tap's edge against the clocks as well, so it needs the clocks' loads set again with the window bench. At ss the loop bench's curve reads 0.368 and 0.376. It was not tried for lack of time, and beta was not measured at ff.

**Cost of the loaded replica.** The pulse generator holds 295 devices against 238 before. At tt the model bench took 9.85 CPU-minutes against 8.50, with its correction steps deck 22 % dearer, and the loop bench 23.6 against 17.4, of which 2.5 are a resting run that it now holds (Results). Over the three corners and the benches that hold the pulse generator (loop, model and its fault, dj) that is several CPU-minutes a corner on a whole run that takes about 190 of its 200, so the sign-off budget is likely exceeded. A whole sign-off run was not made. Which part of the pulse generator costs the most was not run down. The phase buffers' output stages on the replica nodes and the 8 fF they drive are the first candidates, since the delay needs only their input stages and the load on them.
### Shortened curve

The curve of 2, 7 and 7 periods against the earlier one of 4, 8 and 8, at tt on the cells as built, preset range 3, band 4, code 30. The long curve is the `loop` bench's own on the commit before this change (`signoff sim signoff/ilcm.toml loop --corner tt`, run folder `base/loop/spec/loop/tt/correction`, equal to the `model` bench's of the same run), the short one the `loop` bench's on this change (`build/work/loop/tt1`). The model's bandwidth is the one the `model` bench computes, the worse of the +20 and -20 ps steps from the rest at that bench's frequency error of +0.0237 %, taken from each curve by `nukilcm.injection`. The `model` bench itself was not run on the short curve.

| figure | long curve | short curve |
|---|---|---|
| beta, late and early side | 0.3434, 0.3621 | 0.3463, 0.3588 |
| hold range, late and early side | 0.400 %, 0.492 %, both at the largest offset | 0.399 %, 0.477 %, both at the largest offset |
| tdz | 13.835 ps | 13.831 ps |
| window centre from the tap's edge | 11.835 ps | 11.547 ps |
| model bandwidth, early and late step | 18.10, 16.45 MHz | 17.42, 17.07 MHz |
| `bw_mhz` | 16.45 MHz | 17.07 MHz |
| steps deck | 21 periods, 525 CPU-s | 16 periods, 350.6 CPU-s |
| free-running deck | not recorded | 31.5 CPU-s |

`bw_mhz` moved by 0.62 MHz, under the 0.64 MHz that a tenth of the bandwidth row's margin allows, and stays on the late step. The early hold is lower because the early step starts from the late step's residue, 0.66^7 of the step, and reaches -57.7 ps in place of -59.5 ps. The model's step response iterates the curve's straight pieces within about 20 ps of zero, so the points that fall there set it. A subset of the long record's own points (periods 1, 4 to 10 and 12 to 18 of it) gave 16.82 MHz late and 18.10 MHz early, and the short deck's own points 17.07 and 17.42 MHz. With 2, 6 and 6 periods (`build/work/loop/corr_2p`) the early step read 18.57 MHz and became the worse side, and that curve was not taken.

### Curve without the divider

`bench/correction.tcl` alone, started as the model bench starts it, at the model bench's presets (tt range 3, band 4, code 30, and ff range 3, band 5, code 45). The decks with the divider in reset are the curve on the commit before this change, and each corner's pair ran side by side while a whole sign-off run shared the machine. The runs are `build/work/correction2/tt_divider`, `tt_nodivider`, `ff_divider` and `ff_nodivider`. The model bandwidth is the step response of `nukilcm.injection` at the model bench's frequency error on these cells (+0.0237 % at tt and +0.0465 % at ff, from its runs `build/work/model/run5` and `run4`), as the model bench takes it.

| figure | tt, divider | tt, no divider | ff, divider | ff, no divider |
|---|---|---|---|---|
| beta, late and early side | 0.3463, 0.3588 | 0.3452, 0.3594 | 0.3663, 0.3933 | 0.3669, 0.3929 |
| hold range, late and early side | 0.399 %, 0.477 % | 0.399 %, 0.477 % | 0.392 %, 0.528 % | 0.393 %, 0.530 % |
| tdz | 13.831 ps | 13.828 ps | 13.592 ps | 13.569 ps |
| window centre from the tap's edge | 11.547 ps | 11.578 ps | 8.087 ps | 8.099 ps |
| `rest_lead_ps` | 170.717 | 170.684 | 156.193 | 156.182 |
| model bandwidth, early and late step | 17.42, 17.07 MHz | 17.15, 17.09 MHz | 20.17, 18.93 MHz | 20.31, 18.80 MHz |
| `bw_mhz` | 17.07 MHz | 17.09 MHz | 20.17 MHz | 20.31 MHz |
| free-running deck | 31.2 CPU-s | 30.2 CPU-s | 32.9 CPU-s | 29.2 CPU-s |
| steps deck | 325.4 CPU-s | 282.9 CPU-s | 419.2 CPU-s | 341.8 CPU-s |
| whole curve | 5.96 CPU-min | 5.23 CPU-min | 7.55 CPU-min | 6.20 CPU-min |

Both hold ranges stay lower bounds at the largest offset reached, as before. `bw_mhz` takes the late step at tt and the early step at ff in both forms. The early step's bandwidth at tt fell by 0.27 MHz, since the step response reads the few points within 20 ps of the rest, while `bw_mhz` moved by 0.016 MHz. The window centre and `rest_lead_ps` moved by 0.03 ps or less, against the loop bench's placement of the edge within 0.25 ps inside the window. The committed steps deck at ff took 355.8 CPU-s in the loop bench's run `build/work/loop/ff1` and 396.6 CPU-s in the model bench's run `build/work/model/run4`, with figures equal to `ff_divider`'s, so one deck's CPU moves by up to 18 % with the machine's load, and the saving above is that of each pair run together.

### Full circuit

Schematic transistors, `bench/correction.tcl` as a bench through `signoff sim` on the `ilcm` with `bias`, `idac`, `refbuf`, `spd`, taps and buffers, wire loads at 1, at the presets that `preset_codes` gave for 4.0 GHz on these cells before the gate capacitor was added (the capacitor does not load the ring). Clock loads 2.0 fF and 3.3 fF, injector 50 over 130 fins, 0.4 fF on the gate, falling ramp device at 94 nm. The model's bandwidth is the step response of `nukilcm.injection` to steps of +20 and -20 ps from the rest at the model's frequency error, the worse of the two, as the `model` bench computes it.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| preset range, band, code | 2, 4, 31 | 3, 3, 25 | 3, 4, 19 | |
| free-running frequency in the `ilcm` | 4.0061 GHz | 4.0029 GHz | 3.9939 GHz | |
| beta, late side | 0.334 | 0.376 | 0.341 | 0.32 to 0.38 |
| beta, early side | 0.332 | 0.372 | 0.299 (not met) | 0.32 to 0.38 |
| model bandwidth, at the model's frequency error | 15.9 MHz at +0.026 % | 19.4 MHz at +0.086 % | 14.4 MHz at -0.040 % | 10 to 25 MHz |
| model bandwidth, at zero error | 15.8 MHz | 18.6 MHz | 19.3 MHz | |
| hold range, late side | 0.351 % or more (not met) | 0.387 % or more (not met) | 0.341 % (not met) | 0.45 % |
| hold range, early side | 0.493 % or more | 0.561 % or more | 0.607 % or more | 0.45 % |
| tdz | 14.77 ps | 14.28 ps | 14.89 ps | 14 to 16 ps |
| window centre from the tap's edge, zero error | -2.15 ps (not met) | +12.16 ps (not met) | -15.33 ps (not met) | within 2 ps |
| detector's window centre, half width | -1.0 ps, 13.0 ps | +12.1 ps, 11.8 ps | -14.2 ps, 14.2 ps | |
| late peak at offset | 14.0 ps at 60 ps, the largest reached | 15.5 ps at 59 ps, the largest reached | 13.7 ps at 48 ps | |

The runs are `build/beta/candR/out_tt`, `build/beta/final_ss` and `build/beta/candR/out_ff` under `signoff sim build/beta/ilcm.toml correction` (a private configuration that adds the bench), on cells equal to these but for their comments. The model's frequency errors at tt and ss are those of the last `model` runs on the cells before this change, whose ring decks do not hold the pulse generator. The ff figure is the `model` bench's own on these cells (`signoff sim build/beta/ilcm.toml model --corner ff`), whose error of -0.040 % puts the rest 4.8 ps late, where the early step reads 0.303 and the late step 0.384. That run also gave rj_ps 13.2 ps against 11.7 ps on the cells before, since the model's injection high-pass takes the smaller beta.

The late side at tt and ss is still rising at the largest offset that the 0.25-period step reaches, so its hold is a lower bound there. Against the cells before the change the late hold fell from 0.369 % to 0.351 % or more at tt and from 0.361 % to 0.341 % at ff, and at ss it stayed near 0.39 %, while beta fell by a sixth to a fifth. The early side at ff steepens past -20 ps to about 0.42, so the model's bandwidth at ff moves from 14.0 MHz at +0.05 % to 22.5 MHz at +0.1 % as the rest point slides onto it, and reads 14.4 MHz at the model bench's -0.040 %. The detector's own window centre agrees with the clocks' within 1.5 ps at every corner.

### Before the gate capacitor

The same bench on the cells before this change, without the gate capacitor and with the falling ramp at 84 nm. The tt column ran with two step decks of 0.25 ring periods side by side, the ss and ff columns with one deck of three, six and seven periods.

| figure | tt | ss | ff |
|---|---|---|---|
| free-running frequency in the `ilcm` | 3.9980 GHz | 4.0029 GHz | 3.9934 GHz |
| beta, late side | 0.403 | 0.456 | 0.449 |
| beta, early side | 0.393 | 0.465 | 0.409 |
| model bandwidth, `model` bench | 20.7 MHz | 26.5 MHz | 29.2 MHz |
| hold range, late side | 0.369 % | 0.40 % or more | 0.361 % |
| hold range, early side | 0.70 % or more | 0.71 % or more | 0.72 % or more |
| tdz | 14.79 ps | 14.28 ps | 14.86 ps |
| window centre from the tap's edge, zero error | -1.28 ps | +15.16 ps | -10.92 ps |
| detector's window centre, half width | -2.3 ps, 15.9 ps | +17.4 ps, 16.0 ps | -10.6 ps, 12.4 ps |
| late peak at offset | 14.8 ps at 43 ps | 15.9 ps at 57 ps, the largest reached | 14.5 ps at 33 ps |

The early side steepened from about 0.41 near zero to 0.47 to 0.49 past -30 ps at ss and ff, so the model's steps from a rest a few picoseconds early read 0.49 at ss and 0.52 at ff.

### Ideal vsn and vsp

Schematic transistors, `inject_check` curve mode, wire loads at 1, ideal `vsn` and `vsp`, reference at 250 MHz, on a copy of the redesigned `ring_stage` (starving devices 240 fins at 84 nm) taken while the ring was still being tuned, with 0.8 fF on the early clock and none on the late one.

| figure | tt | ss | ff |
|---|---|---|---|
| band used for 4.0 GHz | 3 | 3 | 3 |
| `vsn` for 4.0 GHz | 0.388 V | 0.410 V | 0.395 V |
| beta, late side | 0.363 | 0.455 (not met) | 0.389 (not met) |
| beta, early side | 0.375 | 0.469 (not met) | 0.439 (not met) |
| hold range, late side | 0.459 % or more | 0.478 % | 0.609 % or more |
| hold range, early side | 1.04 % or more | 1.04 % or more | 1.42 % or more |
| tdz | 14.27 ps | 11.06 ps (not met) | 17.57 ps (not met) |
| window centre from the tap's edge, zero error | +1.43 ps | +1.07 ps | +2.53 ps (not met) |
| late peak at offset | 73 ps, the largest reached | 53 ps | 79 ps, the largest reached |

The three columns ran on three states of the redesigned `ring_stage`, whose starving and inverter devices did not change between them. tt ran with its first band capacitors, ss with them retrimmed, and ff with the band bank of gate capacitors that the stage has now, at a 1 ps step. A hold marked "or more" is the correction at the largest offset the record reached, where the curve was still rising. Near zero the late side reads 2.4 ps at 6 ps, 4.8 ps at 13 ps, 8.5 ps at 24 ps, 13.4 ps at 39 ps and 17.5 ps at 59 ps at tt, so it stays within 10 % of a straight line to about 40 ps, against about 15 ps with the abrupt pulse.

The bench decks ran with the reference exactly 16 times the calibrated ring, and the curve reader measured a frequency error of +0.05 % at tt and ss, the ring's small shift once the pulse generator loads `vsn` and `vsp`, which it removes from each period's correction.

`bench/correction.tcl` ran at tt through `signoff sim` with a private configuration, on the ring stage as it stands. The preset search returned range 2, band 4, code 18 at 4.52 GHz for the 4.0 GHz target, so the ring ran 18 cycles a reference period, and the reader failed on the count of 16 as it should. The free-running ring period was steady at 221.3 ps from 8 ns on, once the operating point was solved rather than taken under `uic`. No curve on transistors with `bias` and `idac` exists yet.

`make hold CORNER=tt` ran once at 2 ps steps on the ring stage as it stands, `vsn` = 0.393 V. At -0.50 % the ring had not settled after 24 periods and still moved 1.3 ps a period late, so 0.50 % is not held on the late side. The -0.45 % deck stopped on a time step too small at 17 ns, with the ring 10 ps late and settling, and the other four decks did not run, so the slip sweep gave no hold figure on that ring stage.

`make hold CORNER=tt` ran to the end on the cells as built, at 1 ps steps, with `vsn` calibrated to 0.4026 V for 4.000 GHz at band 3. Each record's error is the one its reader measured, 0.04 % off the deck's nominal figure, as the pulse generator shifts the ring slightly once it loads `vsn` and `vsp`.

| nominal error (%) | measured error (%) | status |
|---|---|---|
| -0.50 | -0.461 | moving |
| -0.45 | -0.411 | held |
| -0.40 | -0.361 | held |
| +0.40 | +0.439 | held |
| +0.45 | +0.489 | held |
| +0.50 | +0.539 | held |

The block bench holds 0.411 % on the late side, where the ring is slow, and at least 0.539 % on the early side, the largest error tried. The late side lies under the plan's 0.45 % here too, and above the 0.358 % that the correction curve of the whole circuit gives at tt, where the bias and DAC drive `vsn` and `vsp` in place of ideal sources. The sweep was not run at ss or ff.

## Crossings

`tclsh bench/inject_check.tcl CORNER ?MODE?` takes the options `-temp`, `-vdd`, `-rscale` and `-cscale`, which override the corner's values and add their settings to the build folder's name (`build/inject_check/ss_temp-40/`), and `-jobs`, the number of ngspice processes at a time (2 by default). The mode and the options may come in any order after the corner. The bench prints the settings it ran at before the calibration. `make crossings` runs the curve mode at the crossings of the corners, since its two decks of about 71 ns are the shortest of the modes (about 270 ns for the check mode). Each column below is one such run with `-jobs 1`, made one at a time outside the make target, on the cells as built with `refbuf` and `spd`, ideal `vsn` and `vsp`, wire loads at 1 and band 3.

| figure | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 | target |
|---|---|---|---|---|---|
| arguments | `ss curve -temp -40` | `ff curve -temp 125 -vdd 0.665` | `tt curve -rscale 0.9 -cscale 1.1` | `tt curve -rscale 1.1 -cscale 0.9` | |
| `vsn` for 4.000 GHz | 0.4151 V | 0.3795 V | 0.4026 V | 0.4026 V | |
| beta, late side | 0.216 (not met) | 0.473 (not met) | 0.343 | 0.348 | 0.32 to 0.38 |
| beta, early side | 0.193 (not met) | 0.484 (not met) | 0.359 | 0.365 | 0.32 to 0.38 |
| hold range, late side | 0.338 % or more (not met) | 0.441 % (not met) | 0.408 % or more (not met) | 0.413 % or more (not met) | 0.45 % |
| hold range, early side | 0.570 % or more | 1.074 % or more | 0.931 % or more | 0.964 % or more | 0.45 % |
| tdz | 17.03 ps (not met) | 16.29 ps (not met) | 17.07 ps (not met) | 16.98 ps (not met) | 14 to 16 ps |
| window centre from the tap's edge, zero error | +22.59 ps (not met) | -2.22 ps (not met) | +8.43 ps (not met) | +6.90 ps (not met) | within 2 ps |
| frequency error read by the curve | +0.046 % | +0.029 % | +0.039 % | +0.039 % | |
| late peak at offset | 67.5 ps, the largest reached | 51.1 ps | 72.1 ps, the largest reached | 72.8 ps, the largest reached | |
| bench | ran clean | ran clean | ran clean | ran clean | |

A clean run has a calibration inside its `vsn` range, every deck at its end time and records that the curve reader accepts (no slipped cycle, offsets of both signs, points near zero). The targets are those of the architecture (Injection and tracking). A late hold marked "or more" lies below 0.45 % at the largest offset reached, so it counts as not met. Each run took 865 to 901 CPU-seconds.

The block works at every crossing but meets beta only at the two passive crossings. At ss and -40 C beta falls to 0.22 and 0.19 and the window centre sits 22.6 ps after the tap's edge. At ff, 125 C and 0.665 V beta rises to 0.47 and 0.48. tdz lies near 17 ps and the late hold under 0.45 % at every crossing. The ring's band capacitors are PMOS gates and do not follow `cscale` (ring notes), so both passive crossings calibrate to the same `vsn`, and their differences come from the pulse generator's capacitors alone. `make crossings` also runs the curve at ff with the passives 10 % high and ss with them 10 % low, the passive crossings of the ring notes (`ff curve -rscale 1.1 -cscale 1.1` and `ss curve -rscale 0.9 -cscale 0.9`, run one after the other outside the make target, 23.3 and 20.0 CPU-minutes on a loaded machine). Both ran clean. At ff with the passives high `vsn` calibrates to 0.4101 V, beta reads 0.335 late and 0.397 early (over 0.38), the late hold 0.525 %, tdz 16.94 ps and the window centre +16.84 ps (not met). At ss with them low `vsn` calibrates to 0.4314 V, beta reads 0.370 and 0.384 (over 0.38), the late hold 0.462 %, tdz 14.11 ps and the window centre +24.59 ps (not met). The bench has no run at tt, ss or ff on the cells as built, so the part of each miss that comes from the crossing is not separated from the part that comes from the ideal sources and the clock loads (Not run). On the full circuit at tt the curve reads beta 0.334 and 0.332, tdz 14.77 ps and the window at -2.15 ps (Results).

## Failures met

**Window late after the phase buffers.** The replica stages carried 0.5 to 5 fF of fixed capacitance where a ring node carries a phase buffer's 32-fin input, a tap buffer, a 50-fin injector drain and 1 fF of route, and each clock passed one or two inverters, fixed capacitors and two `outbuf` copies. When the phase buffers grew, the ring slowed and the clocks did not, and the window centre moved to +11.6 ps at tt, +22.8 ps at ss and +8.1 ps at ff from the tap's edge, tdz 13.8, 13.2 and 13.6 ps (model bench's correction curve, last sign-off run). The window bench on those cells at tt, ratio 16 (run `build/base/build/window_check/tt_tagbase`, a copy of the commit before this change) read tdz 14.10 ps (0.0564 T) and the centre at +12.43 ps (0.0497 T), with the tap's edge still moving 0.26 ps a period, so these figures were read from its record with a limit of 0.5 ps. A falling and a rising step of the loaded replica stages took 50.4 ps together (22.2 to 22.4 ps falling, 28.0 to 28.3 ps rising, taps 3 to 6), 0.8 % over a fifth of the ring's period, against 46.1 ps for the stages before (18.2 to 18.4 and 26.4 to 29.1 ps), in a design deck of the pulse generator alone with `vsn` and `vsp` held at the `ilcm`'s operating point at tt, band 4, whose ring ran at 249.93 ps (`build/timing`, outside the benches). Fix: every tap carries a ring node's devices and route, the last one a ring stage's input too, and each clock passes one `outbuf`.

**Clocks through the driver and its load.** A copy of the ramp driver carrying the injector's gate (an `injector` with its drain at vss), the ramp capacitor and the pulse's route put each clock 140 ps after its tap in the design deck at tt, against 53 ps for a copy with no load. The window would then need taps about two stages before the pulse's start, and its late edge would fall on a rising tap, so two more replica stages and a branch stage would have been needed. Fix: each driver copy carries a share of the injector's gate, sized for the window.

**Branch stage for the trim.** A `ring_stage` off tap 1 with a ring node's devices but without a next stage's input fell 15.3 ps after tap 1, 0.69 of a falling step, in the design deck. Off an odd tap its edge reaches the clock's gating with the pulse's polarity, but the window then needed a branch of 2.2 stages, which one stage with device loads can't reach. It was not taken.

**Clock loads guessed from the design deck.** With 18 and 7 fins on the driver copies the window bench at tt, ratio 16 (run `build/window_check/tt_tagv1c`) read the centre at -15.5 ps and tdz 19.2 ps, with sampler offsets of 1.5 ps assumed, since that run stopped at its detector sweep (next entry). A design deck with three copies of the pulse generator (18 and 7, 45 and 25, 70 and 40 fins) gave 1.02 ps a fin on the early clock and 1.08 ps a fin on the late one at tt. Fix: 38 and 19 fins, which the bench then read at +0.39 ps and 15.81 ps (Results, Window).

**Sampler still resolving at the sweep's read.** In the fine sweep of the detector's offsets a data edge 0.4 ps from the switch point left the `early` output at 0.14 V 124 ps after its clock, and the bench stopped on an undecided output. Fix: an output counts on the side of mid-rail it lies on, and the sweep must still show one switch from the value of an early edge to the other.

**Four ngspice processes at once.** The first side-by-side form of the window bench ran each ratio's preset search in its child, and each search runs two tuning decks side by side, so two children ran four processes for about two minutes at tt. Fix: the parent runs the searches one after another and passes each child its preset.

**Hold range of an abrupt pulse.** With the first injector (8-fin switch over 14 fins starved at 42 nm, gate edges of 7 to 16 ps) the correction levelled off at 9 ps a period from 40 ps on, so the hold was 0.235 % late and 0.228 % early at tt (curve mode, first ring). Fix: the ramp driver and a stronger injector.

**Gate did not ramp.** A driver of 3 fins on `vsp` and 2 on `vsn` at 84 nm on a 24-fin switch turned the gate in 28 ps and the injector at 42 fins gave beta 0.73. A driver of 2 and 1 fins on a 16-fin switch never took the gate above 0.53 V and beta fell below 0.1. Between them the gate's rise stalls near 0.4 V, where the switch's channel and its drain on the falling ring node add gate charge, so the gate turns there rather than at the rail. Fix: the switch and the driver sized together, 50 fins against 5 and 3.

**Early side far stronger than the late side.** Near the pulse's end the injector holds back n0's rising edge against the starved pull-up, which gives a correction of 50 ps and more a period, while near the start it only adds to the pull-down. The late side sets the hold range, and a step of 0.4 ring periods landed past the late side's unstable point, so the ring slipped onto the neighbouring cycle. Fix: the correction decks step by 0.32 ring periods, and the hold is judged on the late side.

**Window 70 ps early.** With the ramped gate the ring rests about three stages later against the reference than with the abrupt pulse, and the clocks from taps 1 and 2 put the window centre 70 ps before the tap's edge. Fix: the clocks from taps 4 and 5, with the polarities changed to match, and 0.8 fF on the early clock.

**Window too wide.** Clocks from taps 5 and 6 with 5 fF on tap 6 and 1 fF on the late inverter gave tdz = 15.2 ps but the centre 26 ps late. Taps 4 and 5 brought the centre to -2.5 ps with tdz = 18.9 ps, and the trip points of the clock inverters moved either by under a picosecond. Fix: 0.8 fF on the early clock moves it alone.

**Ring stopped in the correction deck.** Under `uic` the filter capacitor on `vsp`, returned to the ring supply, started with the supply node at 0 V, so `vsp` rose to 0.97 V and the ring stood still. Fix: the supplies carry `.ic` values too. `vsp` then still started 75 mV above its operating point, and the ring's period fell from 568 ps to 258 ps over the first 6 ns at tt, so the reference starts after 8 ns. The bias's operating point is printed without the devices' internal nodes, which may be the cause.

**Time step too small.** With 2 ps steps a correction deck at ff stopped at 19.2 ns on the top node of the stage that drives n0, and a hold deck at tt (-0.45 %) at 17.0 ns on a band line. Fix: a deck that stops after its first nanosecond runs again with 1.5 ps and then 1 ps steps, as the loop bench's decks do (loop notes). The ss and tt curves above ran at 2 ps and reached their end times, and the ff correction deck of the `loop` bench on the filtered bias reached its end time with 1.5 ps steps.

**Slipped cycle read as a correction.** The first version of the curve reader took the nearest n4 edge to each window, so a phase past half a ring period wrapped and read as a correction of the wrong sign. Fix: the reader unwraps on the count of ring edges and fails on a real slip.

**Zero point off by the kink.** A straight line through both sides of zero put the zero-error point 0.25 ps off when beta differed by sign, which moved beta by 0.01. Fix: the zero is interpolated between the two points that bracket it.

**Window 12 ps early on the full circuit.** On the `ilcm` with `bias` and `idac` at tt (`correction_curve`, range 2, band 4, code 24, 0.8 fF on the early clock and none on the late one) the ring rested with the tap's edge 25 ps after the window centre at a 0.14 % slow reference, about 12 ps after it at zero error, so the tap's edge sat on `sclk_l` and `late` read in every period. A `pulsegen` alone, with `vsn` and `vsp` held at the same bias point, gave a window within 0.4 ps of the full circuit's width, so the clocks themselves did not move. The shift lies in where the ring rests against the reference, which the ideal-source bench measured on an earlier `ring_stage` (inverter 110 and 140 fins, band 3). The two were not separated by a run. Fix: 2.0 fF on the early clock and 3.3 fF on the late one move both clocks later, by 10 ps and 12 ps at tt.

**Late step slipped a cycle.** A late step of 0.32 ring periods (80 ps) on the full circuit at tt moved the ring further late each period until it slipped onto the next cycle, since the late correction reaches zero near 85 ps. Fix: the correction deck steps 0.25 ring periods.

**Repeated offsets.** Two step decks share the periods before their step, so the first curves held each of those offsets twice, which the contract's ascending offsets forbid. Fix: the reader merges offsets that agree to the written precision, and the bench now runs one deck with both steps.

**Beta above the band at ss and ff.** On the cells before this change (second table of the results) beta read 0.40 at tt, 0.46 at ss and 0.41 to 0.45 at ff, and the early side steepened past -20 ps, so the `model` bench's step bandwidth was 26.5 MHz at ss and 29.2 MHz at ff against the specification's 25 MHz. While the gate ramps, the switch and not the starving device sets the injector's current, so beta follows the gate's slew against the switch's threshold and mobility. Fix: 0.4 fF on the gate slows both ramps, and the falling ramp's device at 94 nm puts the rest point where both sides have the same slope at tt. Each attempt ran the correction bench on a copy of the cells (the corner's preset as in the results).

| gate capacitor | other change | tt late, early | ss late, early | ff late, early | late hold tt, ss, ff |
|---|---|---|---|---|---|
| none | | 0.403, 0.393 | 0.456, 0.465 | 0.449, 0.409 | 0.369, 0.40, 0.361 % |
| 1.0 fF | | 0.249, 0.290 | about 0.30, 0.26 | | 0.320 % at tt |
| 0.5 fF | | 0.316, 0.329 | 0.353, 0.359 | | 0.357, 0.388 % |
| 0.4 fF | | 0.309, 0.366 | | 0.313, 0.427 | 0.357, 0.349 % at tt and ff |
| 0.4 fF | starving device 115 fins | | | 0.288, 0.391 | 0.312 % at ff |
| 0.4 fF | falling ramp device at 105 nm | | | 0.447, 0.275 | 0.343 % at ff |
| 0.4 fF | falling ramp device at 94 nm | 0.334, 0.332 | 0.376, 0.372 | 0.341, 0.299 | 0.351, 0.387, 0.341 % |

The ss figures at 1.0 fF are slopes read by hand from the record, since the reader failed on it (next entry). At ff the early side did not follow the gate capacitor (0.409 without it, 0.427 with 0.4 fF) but fell with the starving device, so there it is set by the injector's peak current against the ring's pull-up rather than by the ramp. A slower falling ramp moves the rest point along the curve, 18 ps later against the window at ff for 105 nm, and the two sides' slopes trade places. The late hold falls by about 5 % with the capacitor, far less than beta, because the peak current is capped by the starving device.

**Curve deck too short for a weaker injector.** With 1.0 fF on the gate at ss the ring started 28 ps from its rest, and at a beta near 0.28 three periods before the step and six and seven after it left no two periods within 10 ps of zero error, so the reader failed. Fix: the deck runs four periods before the steps and eight after each, and places the first reference edge 185 ps before an edge of n4, near the rest at tt.

**Operating point at ff.** With the whole `ilcm` at ff (range 3, band 4, code 19) the operating point failed as written, with `noopiter` and with 50 gmin steps, on singular band capacitor plates in the replica stages. Fix: the bench falls back to `uic` with the supplies, the ring and the bias preset, as the loop bench runs.

**Reference fast after a start under `uic` at ff.** With the bias and DAC filters, the `loop` bench's correction deck at ff (range 3, band 4, code 21) slipped a cycle two periods after its late step. Its free-running ring, started under `uic`, still slowed by 0.1 % from 10 to 12 ns and halved its distance to the end every 1.7 ns, so the period taken from 10 ns left the reference about 0.18 % fast, half the late hold, and the 62 ps late step then ran past it. Fix: a deck started under `uic` takes the period from 16 ns and starts the reference at 18 ns. A period taken from 16 ns still slipped a cycle, at a step of 0.25 and of 0.2 ring periods. A free-running `ilcm` at ff under `uic`, saved for 80 ns with vbn, vsn and vsp, showed why: the start kicks vbn 0.8 mV above its operating point, and it returns through its 40 pF filter, halving its distance about every 8 ns, so the ring's period runs 248.5 ps at 16 ns, 249.4 ps at 30 ns, 249.75 ps at 50 ns and 249.82 ps at 79 ns. The reference set at 16 ns ran 0.5 % fast during the late step, past the late side's hold. Fix: a deck started under `uic` takes the period from 56 ns and starts the reference at 60 ns, which lengthens the ff decks by about 40 ns. The retry with a smaller step also never ran at first, as the reason for the failure went to stderr, which the bench did not read; it now does.

**Cause of the failed operating point at ff.** The band capacitors' singular plates are not the cause, as the same warnings appear in runs that converge (one stage with its output free, the pulse generator alone at every corner). The ring held by `.ic` stops the divider's clock, and the divider's `half` and its five bits then have no DC path. The divider alone fails its operating point at ff and at every corner at -40 C, and the whole `ilcm` without it still fails at ff until `ref` is held. Holding `half` low, the bits at their reset levels and `ref` low by `.ic` solved the operating point at all 18 ff presets tried (ranges 0 and 3, bands 0, 4 and 7, codes 0, 21 and 63), 4 of them with `noopiter`. At ff with range 3, band 4, code 21 the ring's period is then steady at 249.85 ps from 4 ns on, where under `uic` it runs 244.6 ps at 4 ns and 249.81 ps at 56 ns, and the correction bench through `signoff sim` took 657 s against 1351 s. That curve reads beta 0.359 late and 0.335 early, a late hold of 0.360 % and a window centre at -14.5 ps, against 0.373, 0.322, 0.347 % and -16.2 ps from the deck under `uic`, whose reference was 0.016 % fast of the settled ring. tt and ss with the holds agree with their curves without them to 0.07 ps. Fix: every whole-`ilcm` deck of the correction and loop benches holds these nodes (`ilcm_holds` in `bench/lib/common.tcl`), and `uic` is left as the last of the operating point options.

**Reference corner on a time point.** After a PWL corner ngspice steps a tenth of its last step and doubles up to the largest step, so at 2 ps steps its time points fall 0.2, 0.6, 1.4 and 3.0 ps after the corner and every 2 ps after that. In a copy of the curve's steps deck with the reference period at 4.002 ns, run to 8 ns at tt (`build/work/loop/probe/moved_old`), the falling edge's first corner, 1951 ps after the rising edge's last one, was itself one of those time points (5.588346000 ns in the record). That run reached its end, and three of six resting decks of that kind had stopped at that corner (Tool notes). Fix: `reference_pwl` puts every corner on a multiple of the deck's largest step, and an edge off that grid takes the ramp's own values at the grid points inside it, so that its middle crossing stays where it was asked and only its ends are cut by up to one step. The same deck with those corners (`moved_new`) reached its end with no time point within 0.4 ps of a corner. The loop bench's release of the tracking filter's preset, 1 ns after the first reference edge, lies on the same grid.

**Time step too small at a clock edge.** The curve's steps deck at tt with 5 ps steps stopped at 6.391 ns, on the first rising edge of `sclk_e`, with "Timestep too small" and the trouble named on `ref_pad` or `xilcm.xrefbuf.mid`, nodes that stood still at that time. The name is the first node in the matrix that failed its convergence test, not the cause. KLU, `trtol=1` and `rshunt=1e12` stopped between 6.390 and 6.395 ns, Gear and `xmu=0.4` earlier, at 3.73 and 2.69 ns, before the first reference edge, and `cshunt=1e-17` took the deck past 6.4 ns and stopped it at the next reference period's clock, 10.406 ns (`build/work/loop/probe`, `build/work/loop/corr_5c`). It looks like the stop of the ff decks at 2 ps on the detector's late clock (loop notes) at a larger step, but that was not shown. The decks keep 2 ps steps.

**Spur over the limit at ss at a code where tracking rests.** With the window's centre +22.7 ps after the tap's edge at ss, the codes where tracking rests lie on the late side of zero correction. The `loop` bench held only the codes that its correction curve placed inside the window, 45 and 46, and left out 46, which reads early in every period, so the spur row read -30.6 dBc at code 45 and was taken as met. On transistors code 44 rests too, as 43 reads late, and reads -26.1 dBc on ph4 (`loop` bench through `signoff sim` at ss on commit `2bf931a`, 2 ps steps). Fix in the bench: it steps out from the curve's codes until the code above reads early and the code below reads late, and the spur row takes the worst of the codes between (ring and loop bench notes). No fix in the cells: the four attempts at the window's centre are in Open problems and the pending list, and the row stays unmet at ss (listed).

## Open problems

**Window moves with the corner.** On the full circuit the window centre sits -2.2 ps from the tap's edge at tt, +12.2 ps at ss and -15.3 ps at ff (-1.3, +15.2 and -10.9 ps before the gate capacitor). Each clock passes one or two inverters and two `outbuf` copies, the tap one `outbuf`, and those gates slow more at ss and speed up more at ff than the replica stages, whose delay the ring's current sets. The falling ramp also sets where the ring rests against the reference, so the gate capacitor and the 94 nm device moved the rest at each corner by a few picoseconds. Loads on the clock inverters move both clocks but add gate delay of the same kind, so they centre one corner only. The likely fix is clocks with the same gates as the tap's path, one `outbuf` each, with the window set by replica taps and replica loads alone. It was not tried.

**Window late after the phase buffers.** With the 32-fin phase buffers on the ring nodes the window centre lies +11.8 ps from the tap's edge at tt, +22.7 ps at ss and +8.2 ps at ff, tdz 13.8, 13.2 and 13.6 ps (model bench's correction curve, sign-off run of `.ci/run`). The heavier nodes slow the ring's edges, and so the tap's, while the clocks keep the replica stages' old loads. At ss tracking then rests at codes 44 and 45, on the late side of zero error, and code 44 reads -26.1 dBc, over the specification's row (Failures met, listed). A copy with the early clock's 2 fF removed and the late clock's 3.3 fF cut to 2 fF, run through the loop bench at ss (`signoff sim signoff/ilcm.toml loop --corner ss`), put the centre at +4.2 ps and read -35.9 dBc, but the early clock moved about 28 ps and the late one about 8 ps, so tdz grew to 23.4 ps. The two loads act through drivers of different strength and so do not shift the window as one. It was not run at tt or ff and is not in the cells. Loads on the replica taps 4 and 5 that match the ring node's, or the clocks of the entry above, would move both clocks together.

**Late hold on the full circuit.** The late side reaches 14 to 15.5 ps a period, a hold of 0.351 % or more at tt, 0.387 % or more at ss and 0.341 % at ff against the plan's 0.45 %, while the early side holds 0.49 % or more. The ideal-source bench gave 0.459 % or more at tt on an earlier `ring_stage` with weaker inverters. A larger starving device raises the peak current and beta together.

| attempt | run | late hold | beta, late side |
|---|---|---|---|
| starving device 130 fins | `correction_curve`, tt, no gate capacitor | 0.369 %, peak at 43 ps | 0.403 |
| starving device 170 fins | late step of `correction_curve` alone, tt, same preset, no gate capacitor | 0.47 % or more, 18.9 ps at 57 ps | 0.48, 26 MHz |
| starving device 130 fins, 0.4 fF, falling ramp at 94 nm | correction bench, tt | 0.351 % or more, the largest offset | 0.334 |

The 170-fin run read its corrections from the settling of one late step (57, 38, 21, 11 and 6 ps from rest), so its beta comes from three points below 21 ps. With the gate capacitor beta has room again (0.33 to 0.38), so a starving device of about 150 fins is the next attempt at the late hold, at the cost of beta at ss.

**Early side at ff.** At ff the early side's slope is 0.30 within 20 ps of zero error but about 0.42 from -20 to -60 ps, and it does not follow the gate capacitor. The model's step bandwidth at ff therefore depends on where the model's frequency error puts the rest point, 14.0 to 22.5 MHz for errors of -0.04 to +0.1 %, and the step that reads lowest changes with it. Both stay inside the specification's 10 to 25 MHz.

**Ramps do not follow the band.** The gate's ramps follow the ring's current but not its band capacitors, and the gate capacitor follows `cscale` only, so beta moves with the band at a fixed frequency. Only the band used for 4.0 GHz at each corner was measured.

## Planted fault

`tests/faults/injector_quarter.patch` divides the switch's and the starving device's fins by four (12 and 32 fins). The correction bench ran on a patched copy of the final cells at each corner, with the presets of the results, and the model's step response was taken from each curve at the frequency error of the results table.

| figure | tt | ss | ff |
|---|---|---|---|
| beta, late and early side | 0.161, 0.174 | 0.102, 0.152 | 0.075, 0.116 |
| hold range, late and early side | 0.113 %, 0.110 % | 0.125 %, 0.107 % | 0.111 %, 0.062 % |
| model bandwidth | 2.6 MHz at +0.026 % | 4.5 MHz at zero error | 3.9 MHz at -0.040 % |

At ss the model's frequency error of +0.086 % takes the step past the curve's largest offset, so the model stops there with an error rather than a figure. The bandwidth row fails with the fault at every corner, and holds without it. The `model` bench itself was not run on the patched cells.

Before the gate capacitor, on a copy of the cells at tt with the preset of the tt column, the ring ran 1.1 % faster for the lighter drains and `correction_curve` failed, since the early step reached only 25 ps from rest. The step's settling gave beta 0.049 and 2.0 MHz on the late side and 0.136 and 5.9 MHz on the early side.

**Fault no longer caught after the 32-fin phase buffers.** In the sign-off run of `.ci/run` with the 32-fin phase buffers, signoff ran the `model` bench on the patched copy at every corner and counted the fault as not caught, since the bandwidth row gave an error rather than a failing value. At tt the bias deck's second operating point, one code from the preset, failed its plain solution on the patched copy (trouble at `xbias.core`) and the bench stopped. It now runs that deck again with `noopiter`, `gminsteps=50` and `rshunt=1e12` in turn, and `noopiter` solved it in a copy of the failing deck. At ss the cold start did not lock within 40 us. At ff the correction curve spanned only -14.8 to +81.2 ps against the 20 ps of each sign that the fit needs, so the model gave no bandwidth. Why the early side falls short there was not run down. The fault stays listed until the row fails with a value at every corner or the curve's reader gives a bandwidth for a curve that short.

**Fault on the short curve.** The curve of 2, 7 and 7 periods was not run on the patched copy. At the fault's beta of 0.08 to 0.17 the early step starts from 0.83^7 to 0.92^7 of the late step, 27 to 56 % of it, against 0.83^8 to 0.92^8 before, so the early side reaches less far than with eight periods, with which the fault's curve at ff already spanned too little for a bandwidth (above).

## Not run

The check mode (pulse width at bands 0, 3 and 7, the +20 and -20 ps steps) and the frequency sweep were not run on the new cells, so pulse widths in ring periods are not measured. The logic pulse lasts six replica stages as before, 0.58 ring periods on the first ring. The slip sweep did not finish. The full-circuit curve ran at 4.0 GHz only, once a corner, so the 0.4 % row at 4.5 GHz is not shown, and the hold ranges above are the curve's peaks, not slip sweeps. The ideal-source bench was not rerun with the new clock loads. By the clocks' shift on `pulsegen` alone at tt, its window now sits about 11 ps later than in its table. No mismatch seeds, no noise and no doubled wire loads, and no corners beyond tt, ss, ff and the crossings. No closed loop with the tracking filter ran on the new clock loads, and the `loop` bench did not run on the gate capacitor. `inject_check` (ideal `vsn` and `vsp`) was not rerun on it at tt, ss or ff either, so its tables hold the cells before it, and only its crossings ran on the cells as built.

The curve without the divider ran alone at tt and ff. The model and loop benches, ss and the quarter-injector fault did not run on it.

## Generated files

`tests/cases/correction_tt.json`, `correction_ss.json` and `correction_ff.json` are written by `python3 -m nukilcm.correction` inside `correction_curve`, copied from the `model` bench's runs through `signoff sim` on the cells as built. The logic bench, `tclsh bench/logic.tcl`, reads them and gave failures 0 with its two listed misses and unknown outputs 0. `correction_tt_earlier_cells.json` is the tt curve of the cells before the bias and DAC filters, kept for two logic cases (logic notes). Their `made_by` names the command and its records. They are copies of bench output, not hand edits, and are rewritten whenever the cells change.
