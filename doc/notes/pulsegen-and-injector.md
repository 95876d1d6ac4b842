# Pulse generator and injector

`pulsegen` turns each rising edge of the reference into one injection pulse of 0.55 to 0.6 ring periods and two sampling clocks for the SPD. `injector` pulls ring node n0 to vss for the length of the pulse, with a current that follows the ring's starving current. Both are timed or starved by the ring's own devices, so that the pulse, the window and the injection strength scale with band, code and corner. `bench/inject_check.tcl` measures them with the ring on schematic transistors.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `injector` | vss vsn pulse node | 2 | NMOS switch (gate `pulse`) over an NMOS starved from `vsn`, from the ring node to vss |
| `pulsegen` | vdd vss ref inj_en vsn vsp band1..band7 pulse sclk_e sclk_l | 120 | input inverter (2), eight replica `ring_stage` (88), pulse gate (8), clock inverters (6), four `outbuf` copies on the clocks (16) |

### injector

The switch (8 fins, 21 nm) sits above the starving device (14 fins, 42 nm), so the ring node sees one small drain, under 0.2 fF by input charge at tt, against a node of about 25 fF. The ring carries four dummy copies, one on each other node. The starving device has the ring's starving length and gate, so in saturation it carries 14/80 of a ring stage's NMOS current at every band, code and corner. Its fins set beta: 40 fins gave 0.65 to 0.69, 16 fins 0.36 to 0.38 and 14 fins 0.356 at tt.

### pulsegen

The reference passes one inverter (8 and 6 fins, 0.8 fF on `ref` by input charge at tt) into a chain of eight `ring_stage` instances on the ring's `vsn`, `vsp` and band lines. On a rising reference edge the odd taps rise and the even taps fall, one ring stage delay apart.

| signal | made from | timing at tt, band 3, 4.0 GHz, locked at zero error |
|---|---|---|
| `sclk_e` | tap 1 through two inverters and two `outbuf` copies | rises 32.9 ps after tap 1 |
| `sclk_l` | tap 2 through one inverter with a low trip point and two `outbuf` copies | rises 33.9 ps after tap 2, 25.9 ps after `sclk_e` |
| `pulse` start | tap 2 falling, through the NOR's series PMOS | 9.3 ps after tap 2, 11.7 ps before the window centre |
| `pulse` end | tap 8 falling, through the NAND and the NOR | 10.5 ps after tap 8, 145.3 ps after the start |
| `inj_en` low | holds the NAND output high and so the NOR output low | pulse under 3 mV, clocks keep running |

The pulse is `tap2` low and `tap8` high, so it fires on the rising reference edge only. Starting the pulse one stage after the window's first clock, through a single gate, lets both clocks and both pulse edges come from replica taps, so the window and the pulse track the band with little fixed gate delay between them. The SPD samples n4 behind its tap buffer, whose slow input edge from the ring node makes it about twice as slow as one `outbuf` driven by a sharp edge, so each clock passes two `outbuf` copies. The window then sits on the edge the SPD sees, the tap of n4, and moves with the buffer over corners and supply.

The replica nodes carry no injector, no buffers and only 0.15 fF of route, so the loads on taps 3 to 7 are trimmed to make the six stages from tap 2 to tap 8 last 0.58 ring periods. Tap 2 carries 5 fF more, which widens the window to 26 ps (tdz = 13 ps) at tt and moves its centre by half as much. Tap 8 carries 5 fF in place of a next stage.

The pulse rises with a 15.6 ps and falls with a 6.9 ps 10-90 % edge at tt (1 fF and the injector gate). Both clocks rise in 5.5 ps. Each clock drives one SPD clock input and 1 fF of route. The pulse generator draws 48.7 uA from its supply at tt, band 3 (34.1 uW, averaged over one reference period in a run of the band-3 deck with the block on its own supply source, outside the bench).

## Bench

`tclsh bench/inject_check.tcl CORNER` (tt, ss or ff) writes its decks, logs and waveforms into `build/inject_check/CORNER/`, runs at most two ngspice processes at a time (one thread each) and writes `results.txt`. `tclsh bench/inject_check.tcl tt sweep` runs the frequency sweep instead and writes `sweep.csv`. The bench exits non-zero when ngspice fails, a run stops before its end time, a waveform file or an edge is missing, or `inj_en` low lets a pulse through.

Every deck has `cells/ring.sp` with one `injector` on n0, five `outbuf` phase buffers into 8 fF, `outbuf` taps on n2 (divider clock, 0.3 fF and 1 fF of route) and n4 (the SPD), 1 fF of route on every ring node, `.options method=trap`, a 2 ps maximum step and `.ic` presets with `uic`. `vsn` and `vsp` are ideal sources with equal overdrive (`vsp` = vdd - `vsn`). The reference is a PWL source with 40 ps 10-90 % edges, 100 ohm, 10 fF on the pad and `cells/refbuf.sp`. `cells/spd.sp` loads the clocks and the n4 tap. Either cell is replaced by a stand-in (two inverters, a 0.3 fF clock load) if it is missing.

| step | decks | method |
|---|---|---|
| calibration | free-running ring, injector gate at vss, 8 ns | secant search of `vsn` for 4.000 GHz within 10 ppm at the corner's band (tt 3, ss 7, ff 0), from n0's rising edges over 2 to 8 ns |
| pulse width | bands 0, 3 and 7 at the calibrated `vsn`, 14.5 ns | ring period from n0 before the first reference edge at 4 ns, pulse width at 50 % on the edges at 4 and 8 ns, `inj_en` low from 10 ns with a third edge at 12 ns |
| phase steps | two decks, reference at exactly 1/16 of the ring, 29 periods | first edge placed so that the pulse starts about 14 ps before a free-running fall of n0. Settled for 20 periods, then the reference moves by +20 ps or -20 ps. Each period gives n4's rising edge, and the tap's, minus the midpoint of the two clock edges. Residual = n4's position minus the mean of the last three settled periods |
| frequency sweep | 22 decks, reference at -0.20 to +0.20 % from 1/16 of the free-running ring in 0.04 % steps, 28 periods | n0 preset high (n0, n2, n4 high) or low (all inverted) at the start, first reference edge at 0.1 ns. Position = mean of the last four periods |

Beta is 1 minus the ratio of successive residuals, and the figure is the mean over the first three periods after the step (residuals from 20 ps down to about 5 ps). Frequency error in the sweep is the ring's free-running frequency over 16 times the reference, minus 1. A positive error is a fast ring.

A check corner takes about 7 minutes of wall time and 12.5 CPU-minutes. The sweep takes about 47 minutes of wall time.

## Results

Schematic transistors, `inject_check` bench, wire loads at 1, ideal `vsn` and `vsp`, reference at 250 MHz, the cells as they stand.

| figure | tt | ss | ff |
|---|---|---|---|
| band used for 4.0 GHz | 3 | 7 | 0 |
| `vsn` for 4.0 GHz | 0.490 V | 0.631 V | 0.425 V |
| pulse width, band 0 | 0.583 (3.22 GHz) | 0.588 (2.33 GHz) | 0.575 (4.00 GHz) |
| pulse width, band 3 | 0.580 (4.00 GHz) | 0.586 (2.95 GHz) | 0.572 (4.86 GHz) |
| pulse width, band 7 | 0.579 (5.28 GHz) | 0.582 (4.00 GHz) | 0.566 (6.18 GHz) |
| window width (2 tdz) at 4.0 GHz | 25.9 ps | 26.7 ps | 25.6 ps |
| beta, +20 ps step | 0.356 | 0.390 | 0.289 |
| beta, -20 ps step | 0.359 | 0.425 | 0.298 |
| phase-step bandwidth, +20 and -20 ps | 17.5, 17.7 MHz | 19.6, 22.0 MHz | 13.5, 14.1 MHz |
| n4's tap at the SPD input from the window centre, locked at zero error | +0.57 ps | -4.80 ps | +2.30 ps |
| n4's rising edge from the window centre, locked at zero error | -17.51 ps | -27.00 ps | -12.64 ps |
| SPD outputs locked at zero error | early 0, late 0 | early 0, late 0 | early 0, late 0 |
| `inj_en` low, largest pulse over the three bands | 2.3 mV | 2.8 mV | 2.5 mV |

Pulse widths are in ring periods of that band at the calibrated `vsn`. Window widths at bands 0, 3 and 7 are 32.1, 25.9 and 19.8 ps at tt, so tdz follows the ring period.

At zero error the window centre sits 0.57 ps before the tap's edge at tt, and both SPD outputs stay low at every corner. n4's own edge leads the window centre by 17.5 ps at tt, about the tap buffer's delay. In lock at zero error the pulse starts 5.9 ps after n4 rises, n0 falls 14.6 ps after the pulse starts and rises 1.0 ps before it ends (n0 and `pulse` recorded in a run of the same step deck outside the bench). The balanced fall is therefore 14 ps, not a few ps, into the pulse, and n4's edge comes 6 ps before the pulse rather than a whole stage.

Residuals after the +20 ps step at tt, ps: -20.02, -13.32, -8.52, -5.33, -3.31, -2.05, -1.24, -0.75, -0.44. After the -20 ps step: +20.18, +13.52, +8.57, +5.31, +3.28, +2.01, +1.26, +0.79, +0.51. Beta rises from 0.33 on the first period to about 0.39 on small errors.

### Frequency sweep at tt

`tclsh bench/inject_check.tcl tt sweep`, band 3, `vsn` = 0.490 V, 28 reference periods a point, position = n4's rising edge minus the window centre, mean of the last four periods. `build/inject_check/tt/sweep.csv` also lists the tap's position and the spread over those four periods. The sweep ran once, with the window on n4's own edge (tap 2 load 2.7 fF, no `outbuf` copies on the clocks). The later clock changes load no replica tap before the pulse, so the ring's locked positions are unchanged, and the table moves by a constant against the present window (-17.22 ps with the copies at 2.7 fF, measured at zero error). The changed tap 2 load was not swept.

| error | n0 preset high | n0 preset low |
|---|---|---|
| -0.20 % | +36.44 ps (still moving, 1.5 ps) | +27.35 ps |
| -0.16 % | +19.00 ps | +18.32 ps |
| -0.12 % | +12.39 ps | +12.34 ps |
| -0.08 % | +7.47 ps | +7.46 ps |
| -0.04 % | +3.11 ps | +3.11 ps |
| 0.00 % | -1.05 ps | -1.05 ps |
| +0.04 % | -5.29 ps | -5.29 ps |
| +0.08 % | -9.99 ps | -10.00 ps |
| +0.12 % | -14.75 ps | -14.81 ps |
| +0.16 % | -20.24 ps | -20.95 ps |
| +0.20 % | -27.25 ps | -43.19 ps (still moving, 3.4 ps) |

At zero error both starts rest at -1.05 ps, 0.00 ps apart, against the 1 ps allowed, and within -0.12 to +0.12 % they agree within 0.06 ps. The position moves by 1.09 ps per 0.01 % between -0.08 and +0.08 %, which is beta = 0.367 in the small-signal sense, near the step bench's 0.356. The run printed a slope taken over -0.20 to +0.20 % (beta 0.251), which the unsettled ends distort, so the bench now takes it over -0.08 to +0.08 %. That line was not rerun, the figure above comes from the same table. Beyond 0.12 % the start that begins on the far side of the pulse approaches slowly, because the correction per period levels off near 9 ps at offsets of 35 to 60 ps (the -0.20 % run that starts high), close to the 8 ps per period that 0.2 % asks. From that, injection alone holds the ring to an estimated 0.23 % of error at tt. The hold range itself was not swept.

## Failures met

**Injector too strong.** The first injector, 40 fins of starving device and 16 of switch, gave beta 0.69 and 0.65 at tt (46.8 and 41.4 MHz). Fix: 14 fins of starving device and 8 of switch, beta 0.356 and 0.359.

**Window a stage early.** The first pulse generator had seven replica stages, started the pulse from tap 1 through a NAND and the NOR, ended it on tap 7, and took `sclk_e` from the reference through an inverter and `sclk_l` from tap 1 through two. The window centre came 14.4 ps before the pulse start, and locked at zero error n4 rose 11.8 ps after the window centre (17.9 ps with the strong injector). The balanced fall of n0 sits 14 to 17 ps into the pulse, so n4 rises only 2 to 6 ps before it, not a stage before. Delaying the pulse start by 10 ps of gate delay instead would have left about 30 ps of untracked delay between tap 1 and the pulse and moved the window by an estimated 8 ps at bands 0 and 7. Fix: an eighth replica stage, the pulse from tap 2 to tap 8 with a single gate on its start, the clocks from tap 1 and tap 2. n4 then sat 1.06 ps before the window centre at tt.

**SPD read late at zero error.** With the window centred on n4 (-1.06 ps at tt, -6.10 ps at ss, +1.05 ps at ff), the SPD, which samples n4's tap, saw the tap's edge 16 to 17 ps after the window centre and 2.6 to 3.9 ps past `sclk_l`. It read `late` in lock at zero error at all three corners. The FTL would then rest only with n4 between about 30 ps and 3 ps early, a frequency error of +0.03 to +0.26 % at beta 0.355 against the 0.14 % allowed. `sclk_l` also rose in 24 ps, slowed by its low trip point. Fix: two `outbuf` copies on each clock, which put the window centre on the tap's edge at every corner and sharpen both clock edges to 5.5 ps, and 5 fF in place of 2.7 fF on tap 2, which brought the window back from 24.2 to 25.9 ps at tt.

**Pulse too long.** With loads on the replica taps estimated from the input charge of a ring stage (6.7 fF) and the ring's buffer and injector loads (2 fF), the seven-stage pulse lasted 0.611 to 0.622 ring periods over bands 0, 3 and 7. The replica stages ran 2 % slower than the ring's, and the NOR's three-fin NMOS ended the pulse 14.7 ps after tap 7's slow edge crossed mid-rail. Fix: trimmed tap loads, and a NAND with an 8-fin PMOS that fires early on tap 8's falling edge, then a 6-fin NMOS in the NOR. The pulse now lasts 0.566 to 0.588 periods at every band and corner.

**Pulse shortened by a heavier buffer.** The `outbuf` input stage went from two to four fins during this work. The ring slowed by 1.8 % at equal `vsn`, and the pulse fell to 0.570 ring periods at tt band 3. Fix: 0.5 fF on each of taps 3 to 7, back to 0.578.

**Calibration ran away at ss.** At ss band 3 the ring gave 2.56 GHz at `vsn` = 0.46 V, and the secant search drove `vsn` to 1.7 V before a run failed with too few ring edges. Fix: the band for 4.0 GHz is set for each corner (tt 3, ss 7, ff 0), and the bench stops when `vsn` leaves 0.3 V to vdd - 0.03 V.

**Phase-step deck not settled.** At ff with the first reference edge at 0.1 ns, n4's position still moved 0.47 ps over the last three of 20 settling periods, which skewed the later betas. Fix: the first reference edge is placed from the calibration run's free-running n0, so the ring starts near its locked phase. The drift is now 0.00 ps at tt and ff and 0.2 ps at ss.

**End-time check failed a complete run.** ngspice's `echo` of the last time point prints five digits, so a run that reached 112.4203 ns read as stopped at 112.42 ns. Fix: the bench accepts the run within 1e-4 of its end time.

## Open problems

**Beta spread over corners.** With equal overdrive on `vsn` and `vsp`, beta is 0.289 to 0.298 at ff and 0.390 to 0.425 at ss, against 0.30 to 0.40 at every corner. At ss the ring reaches 4.0 GHz only at band 7 with `vsn` = 0.631 V (`vsp` 34 mV above vss), so it is hardly starved and the injector is strong beside it. No injector size meets both corners (the ratio of the extremes exceeds 0.40 / 0.30). The real `idac` sets currents rather than equal overdrives, so the loop bench with `bias` and `idac` should measure beta at ss and ff before the injector is changed.

**Window off the tap at ss and ff.** The tap's edge sits 4.8 ps before the window centre at ss (ring at band 7, hardly starved) and 2.3 ps after it at ff, inside a tdz of about 13 ps but off centre, so the FTL's resting points are not symmetric about zero error there. The SPD's own switch points, 1.3 to 1.8 ps after each clock at tt, shift the dead zone the same way at every corner.

## Not run

The sweep ran at tt only, and before the clock copies and the heavier tap 2. The window offset and beta were measured at 4.0 GHz only, not at 3.5 or 4.5 GHz and not at bands other than the one used for 4.0 GHz at each corner. No mismatch seeds, no noise, no doubled wire loads, no extra corners (ss cold, ff at 0.665 V and 125 C, passives against the transistors), and no run with `bias` and `idac` in place of the ideal `vsn` and `vsp`.
