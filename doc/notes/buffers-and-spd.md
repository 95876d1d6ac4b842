# Buffers and sampling phase detector

Three leaf cells sit around the ring. `outbuf` buffers each ring node to its phase output and serves as the tap buffer, `refbuf` receives the reference pin, and `spd` samples the tap of n4 for the frequency-tracking loop. `bench/spd_check.tcl` measures all three on schematic transistors at one corner.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `outbuf` | vdd vss in out | 4 | two inverters, non-inverting. Drives a phase output (8 fF), the divider clock or the SPD data input |
| `refbuf` | vdd vss ref_pad ref | 4 | two inverters, non-inverting. Drives the pulse generator, the logic clock and route (3 fF) |
| `spd` | vdd vss d sclk_e sclk_l early late | 28 | two TSPC samplers with static outputs. `early` is d at the rising edge of `sclk_e`, `late` is the inverse of d at the rising edge of `sclk_l` |

Ten `outbuf` instances (five outputs, five taps) put 40 devices into the loop deck.

### outbuf

The input inverter has four fins on each side, so each ring node carries about 0.4 to 1.2 fF from each buffer (small-signal at tt, the high figure at mid-rail), small beside the node's 25 fF. Four fins were taken over two after the mismatch estimate below: the rising-edge delay spread is 0.56 ps at tt with four fins against 0.88 ps with two. The bench figures below were measured with two fins and have not been rerun. Its NMOS, which sets the output's rising edge, is 42 nm long. In this kit the input capacitance hardly depends on the length (0.23 fF at 21 nm and 0.24 fF at 42 nm for a one-fin inverter at mid-rail and tt, from `.ac`), while the threshold mismatch falls by a factor of 1.4, so the rising-edge delay spread drops from 1.13 ps to 0.88 ps at no cost in load. The PMOS stays at 21 nm to keep the falling edge fast. The output inverter (20 and 14 fins) leaves about 10 % margin on the 25 ps edge at ss. With a two-fin input stage the slope at the middle node, not the output stage, limits the edge, and a 12 and 8 fin output stage gave 27 and 29 ps at ss.

### refbuf

A two-fin input inverter loads the pin with under 1 fF, which adds under 0.1 ps behind 100 ohm. The output inverter (10 and 8 fins) gives 15 ps edges at ss. Two inverters are enough, so the four-inverter chain was not needed.

### spd

Each sampler is the nine-device TSPC flip-flop (input stage, precharged stage, clocked output stage) followed by a weak keeper and an output inverter. The keeper makes the output static once the clock falls, so the pulse width does not matter and the value holds for the whole reference period. The `late` sampler has one inverter more, for the inverse. The clock device of the output stage sits next to `q`, and the precharged stage's discharge devices have six fins against the two fins of the output stage they drive, for the reasons in the failures below. The cell loads `d` with about 0.4 to 0.6 fF and each clock with about 0.35 to 0.5 fF (small-signal at tt).

## Bench

`tclsh bench/spd_check.tcl CORNER` (tt, ss or ff) writes its decks and logs into `build/spd_check/CORNER/`, runs two ngspice processes at a time and prints figures as `name = value`. Its corners come from the sign-off limits through the shared corner table in `bench/lib/corners.tcl`, and it prints each deck's CPU and its own (`DECK_cpu_s`, `bench_cpu_min`). A corner took 91 CPU-seconds at tt with `-jobs 1`. It exits non-zero if ngspice fails, a measure is missing or a run stops before its end time.

| deck | stimulus and load |
|---|---|
| `outbuf` | 4 GHz trapezoid with 30 ps 10-90 % edges behind 1 kohm, 1 fF of route and a second `outbuf` on the node, 8 fF on the output |
| `refbuf` | 250 MHz, 40 ps 10-90 % edges behind 100 ohm, 10 fF of route on `ref_pad`, 3 fF on `ref` |
| `spd_*` | `d` from an `outbuf` tap of a ring-like node, clocks 25 ps apart from inverters of 4 and 3 fins, each output into a logic input and 1 fF of route |

The sweep moves d's rising edge from 30 ps before `sclk_e` to 30 ps after `sclk_l` in 1 ps steps, with the clock high for 100 ps. Every step runs twice, with both outputs preset low and preset high, so that a decision that depends on the previous state shows. A step is clean when the output is within 10 % of a rail 150 ps after the clock and at the end, and, if it keeps its preset, never strays by more than 10 %. The zero-offset point is the middle of the window between the last step where both presets cleanly give the value for an early edge and the first where both cleanly give the other value, and the aperture is the width of that window. With 1 ps steps an ideal sampler reads 1 ps. Two runs at the ends of the sweep, with a 150 ps clock pulse, flip both outputs and then let d run for 4 ns. `sweep.txt` in the build folder lists every step.

## Results

Schematic transistors, `spd_check` bench, with wire loads at 1. Offsets are d's 50 % crossing minus the clock's 50 % crossing, at the pins.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| ring-node edge at the `outbuf` input | ps | 30.3 | 30.2 | 30.4 |
| `outbuf` rise, 10-90 %, 8 fF | ps | 15.0 | 22.3 | 10.7 |
| `outbuf` fall, 10-90 %, 8 fF | ps | 15.5 | 22.5 | 11.4 |
| `outbuf` delay, rising and falling | ps | 28.9, 30.2 | 35.9, 38.0 | 23.8, 24.8 |
| `outbuf` supply power at 4 GHz | uW | 22.2 | 20.1 | 25.3 |
| `ref_pad` edge | ps | 40.0 | 40.0 | 40.0 |
| `ref` rise and fall, 10-90 %, 3 fF | ps | 10.4, 10.6 | 15.0, 14.8 | 7.7, 8.1 |
| `refbuf` delay, rising and falling | ps | 20.3, 23.7 | 24.8, 28.7 | 16.6, 19.8 |
| `d` rise at the SPD (tap buffer) | ps | 7.6 | 11.1 | 5.7 |
| `sclk_e` rise at the SPD | ps | 12.0 | 16.3 | 9.7 |
| `early` zero-offset point | ps | +1.3 | +1.5 | +0.9 |
| `late` zero-offset point | ps | +1.8 | +1.5 | +0.9 |
| aperture, `early` and `late` | ps | 1.0, 2.0 | 2.0, 2.0 | 2.0, 2.0 |
| dead zone between the two switch points | ps | 25.5 | 25.0 | 25.1 |
| clock to `early` and to `late` | ps | 30.9, 41.7 | 40.1, 54.6 | 26.4, 34.4 |
| largest departure from the rail over 4 ns | mV | 0.17 | 0.16 | 0.20 |

One run of the same bench at ss with every wire load doubled gave 22.9 and 23.1 ps on `outbuf`, 15.3 ps on `ref`, zero-offset points of +2.5 ps and apertures of 4.0 ps. The bench's clock inverters then make 24 ps edges, which widen the aperture.

A sensitivity run outside the bench, at tt, shifted each SPD device's threshold by one sigma (30 mV / sqrt(nfin x L / 21 nm)) and found the `early` switch point by bisection from both presets. The shifts add in quadrature to 0.44 ps per sampler, so the dead zone's width varies by about 0.6 ps (one sigma). The same run found the two presets' switch points 0.8 ps apart. The tap buffer's own delay spread moves both switch points together and leaves the width alone.

### Offsets in lock

The window bench (pulse generator notes, Window bench) measures each sampler's offset for the detector's window, with the data edge and the clock as ramps of the 20 to 80 % times that the settled `ilcm` run gives (here the runs of the loaded replica design, which is not in the cells, so the clocks' edges are those of one `outbuf` driven by a ramp driver's copy), each sampler starting low as in lock, and a fine sweep of 0.05 ps steps. Offsets are the data edge's mid crossing minus the clock's at the switch point, as in the table above.

| corner | ratio | `early` offset | `late` offset | run |
|---|---|---|---|---|
| tt | 14 | +0.425 ps | +1.125 ps | `build/window_check/tt_tagv2/ratio14` |
| tt | 16 | +0.425 ps | +1.125 ps | `build/window_check/tt_tagv2` |
| tt | 18 | +0.425 ps | +1.175 ps | `build/window_check/tt_tagv2/ratio18` |
| ss | 14 | +0.325 ps | +1.325 ps | `build/window_check/ss_tagv2/ratio14` |
| ss | 16 | +0.375 ps | +1.375 ps | `build/window_check/ss_tagv2/ratio16` |
| ss | 18 | +0.375 ps | +1.425 ps | `build/window_check/ss_tagv2/ratio18` |
| ff | 14 | +0.275 ps | +0.875 ps | `build/window_check/ff_tagv2/ratio14` |
| ff | 16 | +0.275 ps | +0.875 ps | `build/window_check/ff_tagv2/ratio16` |
| ff | 18 | +0.275 ps | +0.875 ps | `build/window_check/ff_tagv2/ratio18` |

The `late` sampler switches 0.6 to 1.05 ps after the `early` one at every corner and ratio, so the samplers' offsets widen the window by 0.3 to 0.5 ps and move its centre 0.6 to 0.9 ps late. The offsets lie 0.1 to 1.2 ps below those of the sweep above, whose clocks come from the bench's own inverters with slower edges and whose 1 ps steps give the switch point to half a step.

## Crossings

`tclsh bench/spd_check.tcl CORNER` takes the options `-temp`, `-vdd`, `-rscale` and `-cscale`, which override the corner's values and add their settings to the build folder's name (`build/spd_check/ss_temp-40/`), and `-jobs`, the number of ngspice processes at a time (2 by default). The bench prints the settings it ran at ahead of its figures. `make crossings` runs it at the crossings of the corners. Each column below is one such run, `tclsh bench/spd_check.tcl` with the arguments in the first row and `-jobs 1`, made one at a time outside the make target. The cells are as built, with the four-fin input stage of `outbuf`, so the tt column of the results, measured with two fins, is not a baseline for these figures.

| figure | unit | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 |
|---|---|---|---|---|---|
| arguments | | `ss -temp -40` | `ff -temp 125 -vdd 0.665` | `tt -rscale 0.9 -cscale 1.1` | `tt -rscale 1.1 -cscale 0.9` |
| `outbuf` rise and fall, 10-90 %, 8 fF | ps | 14.0, 15.0 | 12.6, 13.0 | 12.6, 13.1 | 12.6, 13.1 |
| `outbuf` delay, rising and falling | ps | 24.8, 25.9 | 21.2, 21.6 | 21.7, 22.5 | 21.7, 22.5 |
| `outbuf` supply power at 4 GHz | uW | 19.1 | 21.8 | 22.2 | 22.2 |
| `ref` rise and fall, 10-90 %, 3 fF | ps | 11.4, 11.6 | 10.6, 10.9 | 10.4, 10.6 | 10.4, 10.6 |
| `refbuf` delay, rising and falling | ps | 23.8, 27.3 | 19.5, 22.8 | 20.3, 23.7 | 20.3, 23.7 |
| `d` rise and `sclk_e` rise at the SPD | ps | 5.6, 12.7 | 6.2, 12.3 | 5.6, 12.0 | 5.6, 12.0 |
| `early` and `late` zero-offset points | ps | +2.5, +2.5 | +0.7, +0.7 | +1.6, +1.6 | +1.6, +1.6 |
| aperture, `early` and `late` | ps | 2.0, 2.0 | 1.0, 1.0 | 2.0, 2.0 | 2.0, 2.0 |
| dead zone between the two switch points | ps | 25.3 | 25.4 | 25.4 | 25.4 |
| clock to `early` and to `late` | ps | 34.5, 46.8 | 31.7, 42.4 | 30.9, 41.7 | 30.9, 41.7 |
| largest departure from the rail over 4 ns, `early` and `late` | mV | 0.15, 0.02 | 0.24, 0.08 | 0.19, 0.02 | 0.19, 0.02 |
| bench | | ran clean | ran clean | ran clean | ran clean |
| `outbuf` edges under 25 ps, `ref` edges under 20 ps | | met | met | met | met |

A clean run has every measure present, a sweep that reaches both sides of each switch point and outputs that keep their values over the 4 ns hold runs. The edge limits are those of the architecture (Blocks). Neither buffer nor the SPD has a resistor or capacitor of its own, and the bench's 1 kohm and 100 ohm sources do not follow `rscale`, so both passive crossings give the tt figures. Each run took 84 to 95 CPU-seconds.

`make crossings` also runs the bench at ff with the passives 10 % high and at ss with them 10 % low (`ff -rscale 1.1 -cscale 1.1` and `ss -rscale 0.9 -cscale 0.9`, 2.6 and 2.4 CPU-minutes with two processes). Both ran clean and met the edge limits: `outbuf` rise and fall 9.0 and 9.8 ps at ff and 18.5 ps at ss, `ref` edges 7.7 to 8.1 ps and 14.8 to 15.0 ps, and a dead zone of 25.3 ps at both. The reference receiver's edges equal the ff and ss columns of the results, for the same reason.

## Failures met

**Sampler decision followed its previous output.** In the first `spd` (clock device of the output stage next to ground, precharged stage of 2 fins, keeper 84 nm long) a rising d 2 to 5 ps after `sclk_e` gave `early` = 1 from the high preset and 0 from the low one at tt. The precharged node stops at mid-rail when d's edge cuts off its discharge, and the output stage's stack node, precharged to a level set by the previous output, pulls it by 60 to 110 mV through the gate capacitance when the clock turns on. The keeper then wins against the weakly driven output stage. Fix: the clock device next to `q`, so that the stack node under the data device stays at ground, the precharged stage at 6 fins with a 2-fin data NMOS for a faster fall, a minimum output stage, and a keeper of one fin at 252 nm. The dependence on the preset fell to within one 1 ps step at every corner, and to 0.8 ps by bisection at tt.

**ASAP7 operating point diverged with exit code 0.** The `refbuf` deck at ff, without preset nodes, found an initial solution with nodes at 1e22 V, stopped at 3.0 ns of 6 ns and returned 0, with every measure failed. Fix: every deck presets its nodes with `.ic`, and the bench reads a measure one step before the end of each run and stops when it is missing.

## Open problem

The two-fin input stage of `outbuf` makes its rising-edge delay spread 0.88 ps at tt, 1.07 ps at ss and 0.76 ps at ff (one-sigma threshold shifts device by device, summed in quadrature, in a sensitivity run outside the bench). Over five phases and eight seeds the largest departure from T/5 is then expected near 2 ps from the buffers alone, over the 1.5 ps spacing row. A four-fin input stage at the same lengths gives 0.56 ps at tt and 0.61 ps at ss, at about twice the input load (two buffers on each ring node). The spacing bench decides between them.

## Not run

No mismatch seeds with `delvtrand` (only the one-sigma sensitivities above), no noise or jitter, and wire loads doubled only at ss. The samplers were checked with a 4 GHz d only, not at 3.5 or 4.5 GHz.
