# Phase spacing

The `spacing` bench measures how far each of the five 72 degree intervals between the phase outputs departs from T/5, on the top level in schematic transistors with every device of the ring's signal path carrying its own threshold offset. Its figure `spacing.err_max_ps` is held to 1.5 ps by the specification's phase spacing row.

## Method

`tclsh bench/spacing.tcl`, run by signoff as the bench `spacing` at each corner, takes the range, band and code nearest 4.0 GHz at that corner from the ring tuning runs of `preset_codes`, then runs nine transients of the top level with its 8 fF phase loads: one without mismatch and one for each of the fixed seeds 1 to 8.

### Circuit

The decks hold what the intervals need and the load of the rest. At each run the bench builds the subcircuit `spacing_top` from the lines of `ilcm` in `cells/ilcm.sp`, keeping their order and instance names, and writes it to `spacing_top.sp` in the run folder. The wiring of the phase buffers and every route therefore come from the top level itself.

| block of the top level | in the deck |
|---|---|
| bias, DAC, ring, injector on n0, phase buffers, tap buffers | whole |
| pulse generator | the stage that drives `pulse` (both ramp switches, their starving devices and `Cramp`) with its input tied high, so that the pulse rests low, and the starving pairs of its eight replica stages as still copies on vsn and vsp |
| divider | its first stage behind `clk`, the nine devices of the prescaler |
| detector | its first stage behind `d`, the input devices of both samplers, with its clocks on vss |
| reference buffer | left out, since its output reaches only the pulse generator |
| routes | every route of the top level on a net that is left |

A first stage is the devices gated by the input and every device channel-connected to them, read from the cell's text, with the cell's wire capacitors on their nets. A still copy is a device gated by vsn or vsp with its drain on its source, which is how each of them sits in the idle pulse generator, where no current flows with the reference low. An operating point of the whole top level at tt with the reference low (a copy of the run without mismatch of the long decks below, run by hand) gave the pulse and both detector clocks within 9 uV of vss, and the drains of the first two replica stages' starving devices and of the ramp's starving devices within 8 uV of their rails. In the transient, n0 lifts the pulse by about 30 mV through the injector's gate, which is why the pulse's driver stays in the deck.

| setting | value |
|---|---|
| injection | off, the pulse at rest |
| codes | DC sources at the corner's preset |
| operating point | the ring held mid-swing and the divider's `half` low, the bias and DAC solved with the rest, with the seed's offsets |
| transient | 1.7 ns, method trap, largest step 2 ps (125 steps a cycle) |
| measured cycles | the last 1.2 ns, about 4.8 |
| decks at once | two, one ngspice thread each |

The decks run through the benches' one deck runner (ring and loop bench notes, Deck runner), two at a time. A deck that stops short is started again with `noopiter`, then `gminsteps=50`, then `rshunt=1e12`, and with a 1 ps step after a time-step failure past 1 ns, and each retry prints a line with the deck, the attempt and the reason. Each deck prints the step it finished with and its count of attempts (`systematic_step_ps`, `mismatch_1_attempts` and so on). No deck of `run5` below needed a second attempt at any corner. The measurement fails a run whose period moves by more than 0.1 % between the two halves of its window, or with fewer than four rising edges of a phase in it. The window holds four cycles of a seed 20 % slower than 4.0 GHz.

### Mismatch

Each device takes `delvtrand` on its instance line, drawn from a normal distribution with sigma 30 mV / sqrt(nfin x L / 21 nm), the mismatch of the architecture's Budgets. For each seed the bench writes `mismatched_cells_SEED.sp` into the run folder, a copy of the cell text with one subcircuit for every instance, named after the instance's path, so that no two instances share a value. The draws come from a splitmix64 generator started at the seed, in the order of the netlist, with a Box-Muller transform.

Every seed puts offsets on 241 devices, in the bias (14), the DAC (52), the five ring stages (125), the real and dummy injectors (10), the dummy taps and the divider and detector taps (20), and the five phase buffers (20). What stands for the pulse generator, divider and detector keeps nominal devices. The mismatched instances keep the top level's order, so each device draws the same offset as in the whole top level's decks.

The draws follow that order, so a change in a cell's device count gives every device after it a new offset for the same seed. The range trim's DAC of 52 devices put the row at 1.39, 1.41 and 1.48 ps at tt, ss and ff (sign-off run of commit `535e00a`), against 0.97, 0.91 and 1.09 ps with its DAC of 54 devices (sign-off run of commit `7eeae15`), on the same ring and buffers.

Each run proves its offsets. The bench checks that the drawn offsets over their sigma have a mean within 0.3 and a spread between 0.8 and 1.25, and every mismatch deck prints each device's `delvtrand` back from ngspice after the transient, which the bench compares with the drawn value device by device. A missing or different value fails the bench.

### Figure

`python3 -m nukilcm.spacing` reads the rising edges of ph0 to ph4 at vdd/2. For every edge of one phase in the last 1.2 ns it takes the time to the next edge of the following phase, in the fixed order ph0, ph1, ph2, ph3, ph4, ph0, and averages over the cycles. T is the run's own mean period. The phases are never sorted, so outputs in the wrong order read as intervals of 2T/5 or more, not as a reordered set.

| figure | meaning |
|---|---|
| `err_max_ps` | largest departure of any interval from T/5 over the nine runs |
| `systematic_ps` | the same for the run without mismatch |
| `worst_seed` | the run of `err_max_ps`, 0 for the run without mismatch |
| `err_max_ps_deck` | the deck of `err_max_ps`, `systematic.sp` or `mismatch_N.sp` |
| `worst_interval` | its interval, 0 for ph0 to ph1 |
| `seedN_ps` | each seed's largest departure |
| `period_ps`, `period_min_ps`, `period_max_ps` | T without mismatch, and its range over the seeds |
| `NAME_cpu_s` | user and system CPU of each deck, from `/usr/bin/time` |
| `bench_cpu_min` | CPU of the whole bench with every child, the preset's tuning decks included |

`tests/test_spacing.py` checks the measurement on synthetic trains. Ideal phases give zero, one phase moved by a known time moves its two intervals by plus and minus that time, ring order departs by 2T/5 on every interval, the worst seed is found in either order, a run still settling fails, and so does a missing, garbled or short file.

## Results

The figures below were measured with `outbuf` on the phases, before the phase buffers of the last failure below, on the whole top level with the 2.25 ns decks.

Spacing bench, schematic, signoff sim at each corner (`signoff sim signoff/ilcm.toml spacing --corner CORNER`), wire loads at 1.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| preset range, band, code | | 2, 4, 31 | 3, 3, 26 | 3, 4, 21 |
| preset frequency | GHz | 3.9988 | 4.0023 | 3.9997 |
| `err_max_ps` | ps | 2.47 | 3.21 | 2.58 |
| worst seed, interval | | 8, 2 | 1, 0 | 8, 2 |
| `systematic_ps` | ps | 0.040 | 0.035 | 0.031 |
| rms departure over the 40 seeded intervals | ps | 1.08 | 1.29 | 1.00 |
| period over the seeds | ps | 239.6 to 262.0 | 244.5 to 255.1 | 234.2 to 266.8 |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt, ps | 2.19 | 1.21 | 1.55 | 0.88 | 1.60 | 0.49 | 1.69 | 2.47 |
| ss, ps | 3.21 | 1.45 | 2.24 | 0.88 | 1.76 | 0.60 | 2.17 | 2.38 |
| ff, ps | 1.66 | 1.07 | 1.07 | 0.85 | 1.49 | 0.48 | 1.45 | 2.58 |

The row fails at every corner. Without mismatch the intervals lie within 0.04 ps of T/5, so the failure is mismatch alone. An earlier version of this bench, with another draw of offsets, read about 2.1 ps at tt, 2.6 ps at ss and 2.1 ps at ff. These figures are near those, higher at ss.

The offsets of the bias and DAC move each seed's free-running frequency by up to 7 %, and the bench keeps the preset code rather than tuning each seed back to 4.0 GHz, as the tracking loop would. The split runs below keep the bias and DAC without offsets and so run near 249.7 ps. They give seed 8 at tt 1.63 ps from its buffers and 0.73 ps from its ring, together 2.36 ps, against 2.47 ps at its own 262 ps in the bench. The frequency spread thus moves the figure by about 5 %.

### CPU

Analysis time per deck, operating point included, from ngspice's `rusage`, and the user CPU of the whole bench from the shell's `time`:

| corner | per deck | nine decks | bench |
|---|---|---|---|
| tt | 14.4 to 21.1 s | 154 s | 286 s |
| ss | 14.2 to 22.5 s | 154 s | 280 s |
| ff | 16.7 to 20.2 s | 168 s | 312 s |

The rest of the bench is the preset's 25 ring tuning runs, about 130 s. A corner took about 5 CPU-minutes and 2.1 minutes of wall time. The deck times vary by about a third from run to run of the same deck, with the machine's load. The shortened decks below replace these.

## Shortened decks

The long decks held the whole top level for 2.25 ns at a largest step of 1.25 ps and measured the last 1.5 ns. The pulse generator's replica chain, the divider and the detector, about 300 devices that sat idle or toggled without touching the figure, were solved at every time point. The short decks keep the circuit above, 1.7 ns at 2 ps, and measure the last 1.2 ns.

All runs below are at tt, on the cells of the phase buffers with 32 fins at 84 nm, at the preset range 3, band 4, code 30 (3.997 GHz). The long run is the bench at commit 09c33e2 (signoff sim at tt). The short runs are signoff sim at tt with this bench, named by their folders under `build/work/spacing/`. Each seed draws the same offsets in every run.

| run | circuit, step, stop, window | `err_max_ps` | `systematic_ps` | period over the seeds, ps |
|---|---|---|---|---|
| long | whole top level, 1.25 ps, 2.25 ns, 1.5 ns | 0.9976 | 0.0304 | 239.92 to 260.43 |
| `run1` | short circuit, 1.25 ps, 2.25 ns, 1.5 ns | 0.9975 | 0.0304 | 239.92 to 260.43 |
| `run2` | short circuit, 2 ps, 1.5 ns, 1.0 ns | 0.9967 | 0.0297 | 240.00 to 260.50 |
| `run3` | short circuit, 2 ps, 1.7 ns, 1.2 ns | 0.9972 | 0.0297 | 240.00 to 260.50 |
| `run4` | as `run3`, with the tuning decks that step the band inside one transient | 0.9972 | 0.0297 | 240.00 to 260.50 |
| `run5_tt`, `run6_tt` | as `run4`, the bias and DAC solved in the deck (the bench) | 0.9972 | 0.0297 | 240.00 to 260.50 |

| seed, ps | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| long | 0.6830 | 0.5776 | 0.4316 | 0.6637 | 0.5905 | 0.3644 | 0.7525 | 0.9976 |
| `run1` | 0.6830 | 0.5776 | 0.4316 | 0.6637 | 0.5905 | 0.3644 | 0.7525 | 0.9975 |
| `run3` | 0.6899 | 0.5794 | 0.4298 | 0.6629 | 0.5744 | 0.3635 | 0.7539 | 0.9972 |

The figure moves by 0.0004 ps against the 0.05 ps that a tenth of the row's margin at tt allows, and no seed by more than 0.016 ps. The short circuit alone (`run1`) moves no seed by more than 0.0001 ps, so what moves is the step's interpolation of the edges.

CPU at tt, user and system, from `/usr/bin/time` on each deck and on the whole bench. The long run's deck times are ngspice's own analysis time, which that version of the bench printed:

| run | per deck | nine decks | preset's tuning decks | bench |
|---|---|---|---|---|
| long | 26.2 to 42.6 s | 284 s | about 70 s with the rest | 357 s (5.9 min) |
| `run1` | 10.2 to 15.7 s | 114 s, 8.4 s of it in failed operating points | 190 s | 308 s (5.1 min) |
| `run2` | 3.6 to 4.7 s | 36 s | 159 s | 198 s (3.3 min) |
| `run3` | 4.1 to 4.7 s | 40 s | 166 s | 208 s (3.5 min) |
| `run4` | 4.0 to 4.6 s | 38 s | 17 s | 59 s (0.97 min) |
| `run5_tt` | 3.7 to 4.4 s | 36 s | 18 s | 56 s (0.92 min) |
| `run6_tt` | 3.9 to 4.7 s | 37 s | 22 s | 62 s (1.03 min) |

Every run shared the machine with the other benches, at a load average of 9 to 13 on eight cores, and the same deck's CPU moved by up to a factor of two with the load. In `run1` to `run3` the 25 tuning runs of `preset_codes` were four fifths of the bench, over its 3 CPU-minute share. `run4` and `run5` ran with the tuning decks that step the band inside one transient, from the working tree before they were committed, and `run6_tt` with them committed. They gave the same preset at tt and the same figures at about 1 CPU-minute. `run1` to `run4` held the bias and DAC at the point of a deck of their own (Failures met), 0.1 s a seed.

The bench at each corner (signoff sim, `run5_tt`, `run5_ss` and `run5_ff`), with those tuning decks:

| corner | preset range, band, code | `err_max_ps` | worst seed | `systematic_ps` | period over the seeds, ps | nine decks | bench |
|---|---|---|---|---|---|---|---|
| tt | 3, 4, 30 | 0.9972 | 8 | 0.0297 | 240.0 to 260.5 | 36 s | 0.92 min |
| ss | 3, 4, 49 | 0.9021 | 7 | 0.0325 | 245.0 to 254.4 | 41 s | 1.28 min |
| ff | 3, 5, 45 | 1.3318 | 8 | 0.0238 | 234.7 to 264.9 | 44 s | 1.13 min |

The long decks were not run at ss or ff here. The sign-off run of the README read 0.92 ps at ss and 1.34 ps at ff on the same cells.

### Step and window

Runs by hand with ngspice, two at a time, on `run1`'s nine decks with only the step, the stop and the window changed:

| largest step | stop, window | `err_max_ps` | largest move of a seed against `run1` | nine decks |
|---|---|---|---|---|
| 1.25 ps | 1.5 ns, 1.0 ns | 0.9973 | 0.006 ps, seed 2 | 65 s |
| 1.67 ps | 1.5 ns, 1.0 ns | 0.9990 | 0.015 ps, seed 3 | 40 s |
| 2 ps | 1.5 ns, 1.0 ns | 0.9967 | 0.016 ps, seed 5 | 33 s |
| 2.5 ps | 2.25 ns, 1.5 ns | 0.9990 | 0.063 ps, seed 1 | 44 s |
| 2.5 ps | 1.5 ns, 1.0 ns | 1.0009 | 0.056 ps, seed 1 | 30 s |

The shorter window alone moves no seed by more than 0.006 ps, as the intervals settle within two periods of the held start. At 2.5 ps seed 1 moves by 0.06 ps: its period, 240.0 ps, is 96 steps, so each cycle's edges fall at the same place between time points and their interpolation errors do not average out. A cubic fit through four points around each crossing halved that move to 0.031 ps and was not taken. The bench takes 2 ps, the largest step that keeps every seed within a third of the 0.05 ps, and lengthens the window to 1.2 ns so that it holds four cycles of the slowest seed at ff in the Results above (266.8 ps).

Nine seeds in one deck would save little, since a deck's start costs under 0.1 s and each seed still needs its own operating point.

## Analysis

Runs outside the bench at tt, on the bench's own decks and offsets with every offset outside one group set to zero, and the bias at its point without mismatch, split the departures by group. Departures of the groups add almost linearly (seed 1: 2.98 ps from the buffers and -0.74 ps from the ring, against 2.19 ps in all).

| offsets on | rms over 40 intervals, ps | largest, ps |
|---|---|---|
| all 235 devices (the bench) | 1.08 | 2.47 |
| the five phase buffers, all four devices | 1.07 | 2.98 |
| their input inverters | 1.04 | 2.98 |
| their input PMOS only | 0.18 | 0.36 |
| ring stages, injectors and taps, no buffers, bias or DAC | 0.40 | 0.79 |

The input NMOS of each phase buffer (4 fins at 42 nm, sigma 10.6 mV) sets almost all of it, about 1.0 ps rms, since it alone turns the middle node on a rising ring edge and so sets the phase's rising edge. The input PMOS (4 fins at 21 nm, 15 mV) adds 0.18 ps, and the output inverter about 0.26 ps in quadrature. The ring's own share, 0.40 ps, already equals the plan's sigma budget for an interval.

Sizing runs outside the bench, at tt, with offsets on the buffer devices scaled to the new sigma from the same draws, show what the buffer costs:

| input inverter of every `outbuf` | rms from the buffers, ps | period without mismatch, ps |
|---|---|---|
| 4 fins, 21 and 42 nm (the cell) | 1.04 (inputs) | 249.7 |
| 8 fins | 0.71 (inputs) | 256.8 |
| 12 fins | 0.59 (inputs) | 264.1 |
| 4 fins, both 84 nm | 0.90 (all four devices) | 255.4 |
| 4 fins, both 168 nm | 0.92 (all four devices) | 263.4 |

The spread falls as one over the square root of the fins, as the threshold crossing on a ring edge of fixed slope would. Length buys little. The slower middle node hands the spread to the output inverter, and the longer gates load the ring node about as much as more fins would. Each ring node carries two buffers, so each fin added to both input devices costs about 0.7 % of frequency, which the ring's starving current must make up at about the same share of its power.

The largest of the 40 seeded intervals has run at 2.3 to 2.6 times their rms, so 1.5 ps needs about 0.62 ps rms at tt. With the ring at 0.40 ps, the buffer PMOS at 0.18 ps and the output inverter at 0.26 ps, the input NMOS may keep about 0.35 ps, which by the square-root rule needs about 34 fins, roughly 11 % more ring node load and ring power at tt (an estimate from the runs above, not simulated). At ss the whole spread is 20 % larger. A fix within reason therefore needs a smaller share from the ring as well as a wider input NMOS in the buffer (its PMOS matters little). The ring's share was not split further.

## Failures met

**Every mismatch deck stopped at zero time.** The per-seed copy of the cells and the deck had one file name, `mismatch_N.sp`, and the deck overwrote the copy before ngspice read it, so ngspice ran a file of bare subcircuits. Fix: the copies are `mismatched_cells_N.sp`.

**No analysis time in the log.** `rusage totaltime` after a transient printed nothing in ngspice 45. Fix: the decks print `rusage everything` and the bench reads its total analysis time, and fails without it.

**Operating point failed at ff.** Seeds 1, 4 and 6 at ff failed the plain operating point. Seed 6 also failed `noopiter`, whose transient stopped at its first point on the pulse generator's node `high`, and `gminsteps=50`. With `inj_en` low both PMOS on that node are off, so only leakage sets it. Seed 6 then ran with `uic`, and its period moved from 285.7 ps down to 243.7 ps and back up to 244.6 ps over 4 ns as the bias filters recovered, which read 0.62 ps where the settled run reads 0.48 ps. Fix: the deck holds `high` at vdd for the operating point, every seed at ff then solves at the first attempt, `uic` is no longer tried, and the measurement fails a run whose period has not settled.

**The spacing row failed at every corner.** The phase buffers' input NMOS set about 1.0 ps rms of interval spread at tt, 2.47, 3.21 and 2.58 ps at tt, ss and ff in the bench. Fix: the phases take their own buffer, `phasebuf`, whose input NMOS has 24 fins at 42 nm (sigma 4.3 mV), while the taps keep `outbuf`, so that every ring node still carries one phase buffer and one tap buffer and the pulse generator's clock buffers are unchanged. Only the phase buffer's input NMOS grew, since it alone sets a rising phase edge, which costs half of what growing both input devices of both buffers on a node would.

| attempt | tt, ps | ss, ps | ff, ps | ring at the same code | run |
|---|---|---|---|---|---|
| 1. `outbuf` on the phases, input nmos 4 fins | 2.47 | 3.21 | 2.58 | | spacing bench, signoff sim at each corner |
| 2. `phasebuf`, input nmos 24 fins, preset from the ring tuned with `outbuf` | | 1.08 | | 3.5 % slower at ss (258.8 ps) | spacing bench on a copy, signoff sim at ss |
| 3. `phasebuf` in the top level and in the tuning decks | 1.27 | | 1.61 | | spacing bench, signoff sim at tt and ff |

The third attempt meets the row at tt and misses it at ff by 0.11 ps. The ring bench at ss on the same cells keeps the range rows (2.41 to 4.89 GHz, overlap 97 MHz, signoff sim at ss).

**The spacing row still failed at ff.** Split runs at ff on copies of the bench, each with the offsets of every device outside one group set to zero after the draw (so every device keeps its draw of the full run), gave the largest departure over the eight seeds below. Seed 8, the worst, reads -0.82 ps on interval 2 from the ring and -0.74 ps from the buffers' input inverters, and the groups add almost linearly to the -1.61 ps of the full run.

| offsets on, ff, input nmos 24 fins at 42 nm, input pmos 4 fins at 21 nm unless named | largest over 40 intervals, ps |
|---|---|
| ring stages | 0.82 |
| the five phase buffers | 1.30 |
| their input inverters | 1.31 |
| their output inverters | 0.30 |
| their input nmos only | 1.15 |
| their input pmos only, 3 fins at 84 nm | 0.08 |
| injectors, bias and DAC | 0.04 |

The input nmos therefore still set most of the buffers' share. Its departure over its 4.3 mV sigma puts the ring node's slope near its threshold at about 14 mV/ps, not the 35 mV/ps at mid-rail that the 24-fin size assumed. Gate charge, not fins, is what slows the ring, and the fin's fringe charge does not grow with length, so area is cheaper in length. A phase buffer on a pulse source at ss with 8 fF (one-off decks outside the bench) took 1.18 fC of input charge with 24 fins at 42 nm, 2.15 fC with 48 at 42 nm and 2.22 fC with 32 at 84 nm, which has a third more area than 48 at 42 nm. Fix: the input nmos has 32 fins at 84 nm (sigma 2.65 mV), and the input pmos 3 fins at 84 nm (8.7 mV), under a third of its old drive, which still returns the middle node to 80 % of the supply in 71 ps at ss, within the half period at 4.5 GHz.

| attempt | tt, ps | ss, ps | ff, ps | ring at ss | run |
|---|---|---|---|---|---|
| 4. input pmos 3 fins at 84 nm | | | 1.63 | | spacing bench, signoff sim at ff |
| 5. and input nmos 32 fins at 84 nm | | | 1.34 | fmax 4.67 GHz, 4.4 % below attempt 3 | spacing bench and ring bench, signoff sim at ff and ss |

The pmos alone moved seed 8 by 0.02 ps, as the split foretold. The fifth attempt meets the row at ff with 0.16 ps to spare, its seeds reading 0.78, 0.53, 0.50, 0.65, 0.68, 0.23, 0.83 and 1.34 ps. The range row's margin at ss falls from 8.7 % to 3.9 %. The tt and ss figures of this cell set come from the sign-off run (README).

**Operating points were false on the short decks.** The decks held every node of the bias and DAC at the point of a deck of their own, as the whole top level's decks do. Seeds 6, 7 and 8 of `run1` at tt settled, after dynamic gmin stepping, on points with 0.4 to 1.5 GA from the ring supply, and the transient stopped at its first step, with the trouble reported on the prescaler's nodes. Holding the prescaler's nodes or dropping the hold on `half` did not change it, and `noopiter` failed for seeds 6 and 7 too. `gminsteps=50` solved them, and `run2` to `run4` took it first, but at ff (a run of `run4`'s bench) it gave nan for seeds 1, 3, 4, 6 and 8, which the plain point solved. Runs by hand of the failing decks at both corners to 20 ps, with the holds as `.nodeset`, on vbn, vsn and vsp only, or left out, and with each option: only the decks without holds solved all eight at the first attempt, and on all nine decks of both corners they found vsn and vsp within 1.4 uV of the bias deck's point. Fix: the bias and DAC solve in the deck with no hold, and the bias decks are gone. A bias that failed to start would leave no edges, which fails the measurement.

## Planted fault

`tests/faults/phase_order.patch` wires the five output buffers in ring order (ph1 on n1 and so on). The bench reads the phase buffers' wiring from `cells/ilcm.sp`, so the patch reaches the short decks. Applied to a copy of the project, the whole-top-level bench read `err_max_ps` = 106.4 and `systematic_ps` = 99.9 at tt, a departure of 2T/5 (intervals of 3T/5) in the run without mismatch. The short bench on a patched copy of the working tree (signoff sim at tt, `fault2`) read `err_max_ps` = 105.12 and `systematic_ps` = 99.97, and the row failed, at 1.29 CPU-minutes. The fault was not run by hand at ss or ff.

## Not run

No per-seed tuning back to 4.0 GHz, no doubled wire loads, no extracted netlist, no supply or temperature beyond the three corners, the group and sizing splits at tt, and the split of attempt 4 at ff only. The figures come from the schematic, not from the model. The short decks were run beside the long decks at tt only. At ss and ff they ran once each (`run5_ss`, `run5_ff`), and the planted fault ran at tt only.
