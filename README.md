# nukilcm

nukilcm is an injection-locked clock multiplier for the receive lanes of a SoC PHY, designed on ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V. A 250 MHz reference is multiplied by 14, 16 or 18 to 3.5, 4.0 or 4.5 GHz, and five phases 72 degrees apart, taken from the rising edges of a five-stage current-starved inverter ring, drive the interpolators of four lanes. An NMOS injector pulls the ring into phase once every reference period, and a digital frequency-tracking loop keeps the ring's free-running frequency on N times the reference by stepping a 6-bit current DAC from early and late samples of the ring. It is a pre-layout design on the kit's predictive models.

## Block diagram

```
 ref_pad --100 ohm--> refbuf --ref--+--> pulsegen --pulse--> injector --> n0
                                    |       | sclk_e, sclk_l
                                    |       v
                                    |      spd <-- tap of n4
                                    |       | early, late
                                    |       v
                                    +--> logic <-- div -- divider <-- tap of n2
                                            | band1..band7, range0 range1, d0..d5, inj_en, r0 r1
                                            v
   bias --vbn--> idac --vsn, vsp--> ring (n0..n4) --> phasebuf x5 --> ph0..ph4
```

The ring's rising edges come in the order n0, n2, n4, n1, n3, so ph0 to ph4 are n0, n2, n4, n1 and n3 through non-inverting phase buffers. Every ring node carries the same load: one phase buffer, one tap buffer and one injector device, real or dummy. The band reaches the ring and the pulse generator's replica stages as seven thermometer lines, band1 to band7, decoded in the logic.

## Results

Figures come from the sign-off run of `.ci/run` on a clean clone of commit `535e00a`, read from its bench logs, on schematic transistors with every stated wire load, unless the run column names the model or another run. ss is 0.665 V and 125 C, ff is 0.735 V and -40 C. The benches ran in their shortened decks (Sign-off cost below), each checked at tt against the long decks it replaces in its notes. The loop and correction decks run on 2 ps steps at tt and ss and on 1.5 ps at ff. On 2 ps steps the same decks read the spur 5 to 8.5 dB better than on 0.5 ps steps, and on 1.5 ps steps 2.8 to 3.3 dB better, while the bandwidths and the correction curve at tt move by less than a tenth of their margins (ring and loop bench notes, Figures against the time step). The spur row therefore gives at tt and ff the worst figure of those decks run by hand on 0.5 ps steps, on the cells of commit `acde6f4` before the DAC's present range segments, beside the bench's own. The sign-off now ends SIGNOFF OPEN, as the spur row at ss is on the pending list. Rows not met, and parts not built, are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, range 0, band 0, code 0 | 3.5 GHz or less | 2.14 GHz | 2.33 GHz | 1.84 GHz | `ring` bench |
| highest frequency, range 3, band 7, code 63 | 4.5 GHz or more | 5.87 GHz | 5.27 GHz | 5.79 GHz | `ring` bench |
| least overlap of adjacent bands | 1 MHz or more | 103 MHz | 64 MHz | 75 MHz | `ring` bench |
| integrated random jitter, 10 kHz to 125 MHz | 4 ps or less (stretch 3 ps) | 2.60 ps | 1.66 ps | 2.78 ps | `model` bench, model |
| phase-step bandwidth | 10 to 25 MHz | 16.7 MHz | 17.9 MHz | 19.6 MHz | `model` bench, model |
| cold start, reset to lock | 20 us or less | 17.2 us | 17.2 us | 17.2 us | `model` bench, model and real logic |
| closed loop reaches and holds lock | 1 | 1 | 1 | 1 | `loop` bench, two-run form: transistors started in lock, settling on the model |
| reference spur at 250 MHz offset, worst of the five phases | -30 dBc or less | -37.1 dBc (resting run at code 30, 0.5 ps steps), -32.3 dBc (code 29, 2 ps steps) | -26.1 dBc at code 44 on 2 ps steps (not met) | -36.8 dBc (resting run at code 45, 0.5 ps steps), -34.1 dBc (code 44, 1.5 ps steps) | `loop` bench through `signoff sim` on commit `2bf931a`, and its decks run by hand on 0.5 ps steps |
| model against transistors, step bandwidth | 20 % or less | 14.6 % | 7.7 % | 7.9 % | `loop` bench |
| power, every analog block, 4.0 GHz | 6.5 mW or less | 2.28 mW | | | `loop` bench |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` bench and reset test, two listed misses |
| supply-induced jitter, 1 mV at 20 MHz on the ring supply | 30 ps or less (stretch 15 ps) | 3.79 ps | 9.71 ps | 8.77 ps | `dj` bench |
| phase spacing, eight fixed mismatch seeds | 1.5 ps or less | 1.39 ps | 1.41 ps | 1.48 ps | `spacing` bench |
| routed logic, setup and hold slack at the slow and fast corners with a 5 % derate | 0 ns or more | 0.947, 0.028 ns | | | `flow` bench, routed logic |
| routed logic, violations after detailed route and power at 250 MHz | 0, 0.5 mW or less | 0, 0.341 mW | | | `flow` bench, routed logic |

Beside the rows, the same runs print the following figures.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| range 1, band 3, code 32 | 3.19 GHz | 3.29 GHz | 2.84 GHz | `ring` bench |
| DAC LSB in frequency | 0.125 to 0.166 % | 0.086 to 0.152 % | 0.140 to 0.174 % | `ring` bench |
| coverage of one range setting | 1.56 | 1.47 | 1.64 | `ring` bench |
| d ln f / d ln vdd at 4.0 GHz | +0.06 | +0.56 | -0.28 | `ring` bench |
| d ln f / d ln I of the starving current | 0.58 to 0.83 | 0.41 to 0.72 | 0.73 to 0.90 | `ring` bench |
| L(1 MHz), free-running ring | -76.1 dBc/Hz | -79.4 dBc/Hz | -75.3 dBc/Hz | `model` bench, model |
| beta late, early (correction curve's slope at zero error) | 0.343, 0.359 | 0.348, 0.366 | 0.368, 0.395 | `model` bench, correction curve |
| hold range late, early | 0.398 %, 0.475 % | 0.423 %, 0.499 % | 0.396 %, 0.566 % | `model` bench, correction curve |
| tdz, window centre from the tap's edge | 13.8 ps, +11.7 ps | 13.2 ps, +22.7 ps | 13.6 ps, +8.2 ps | `model` bench, correction curve |
| step bandwidth, +20 and -20 ps steps, transistors | 18.1, 16.9 MHz (model 17.1, 14.7) | 18.5, 16.7 MHz (model 17.1, 15.9) | 20.8, 18.8 MHz (model 19.9, 17.5) | `loop` bench, step run |
| worst phase's spur of each held code's resting run, with the way its detector reads in its last three periods | -25.9 dBc on ph4 (code 28, late), -32.3 dBc on ph4 (code 29, held), -40.9 dBc on ph0 (code 30, early) | -23.0 dBc on ph4 (code 43, late), -26.1 dBc on ph4 (code 44, held), -30.6 dBc on ph4 (code 45, held), -39.2 dBc on ph4 (code 46, early) | -26.8 dBc on ph4 (code 43, late), -34.1 dBc on ph4 (code 44, held), -39.2 dBc on ph4 (code 45, early) | `loop` bench through `signoff sim` on commit `2bf931a` |
| displacement of ph3 and ph4 once a reference period, worst 72 degree interval, codes where tracking rests | 9.3, 9.5 ps, -0.60 ps (code 29) | 12.7, 13.3 ps, -0.80 ps (code 44), 10.3, 10.6 ps, -0.69 ps (code 45) | 8.9, 9.0 ps, -0.57 ps (code 44) | `loop` bench through `signoff sim` on commit `2bf931a` |
| supply-induced jitter with the reference-periodic pattern kept, free-running | 9.38, 3.57 ps | 15.62, 9.75 ps | 13.39, 8.99 ps | `dj` bench |
| phase spacing without mismatch, worst seed | 0.030 ps, seed 3 | 0.032 ps, seed 3 | 0.024 ps, seed 5 | `spacing` bench |

The model's jitter is an estimate from simulated impulse sensitivities and `.noise` of every device at the cycle's bias points, never from a noisy transient. The thermal noise of the bias and DAC reaches every ring stage at once through vsn and vsp, so the bias cell runs at sixteen times and the DAC's base, sum and units at twelve times their first cut's current, its feeds and ring diodes at six times, with filters of 80 pF on vbn, 10 pF on vsn and 6.6 pF on vsp. The bias and DAC draw 0.73 and 0.84 mW of the power row at tt, the ring 0.51 mW and the five phase buffers 0.12 mW (`make power` on a resting deck of the sign-off run with the 32-fin phase buffers, datasheet). In the model at tt the DAC's base, its sum, the bias output and the DAC's feeds each give 1.0 to 1.25 ps of the jitter and the ring's own devices 0.79 ps (phase noise plot in the datasheet).

The spur row fails at ss at code 44, the lower code where tracking rests (listed). The phase buffers' heavier gates on the ring nodes moved the tap's edge against the detector's clocks, which are timed by replica stages with the old loads, so the window's centre lies 8 to 23 ps after the tap's edge and the codes where tracking rests lie to one side of zero error (pulse generator notes). The row is met at tt by 2.3 dB at code 29 and at ff by 4.1 dB at code 44. Those margins are smaller than the 5 to 8.5 dB and 2.8 to 3.3 dB by which 2 ps and 1.5 ps steps read the spur better than 0.5 ps steps, and no deck of the present cells has been run on steps under 2 ps at tt (listed).

The spacing row reads 1.39 to 1.48 ps, against 0.90 to 1.33 ps in earlier sign-off runs, on the same ring and buffers. The seeds draw their offsets in the netlist's order, the DAC before the ring, so the DAC's two fewer devices gave every later device a new offset for the same seed (spacing notes).

The passives against the transistors are ff with the passives 10 % high and ss with them 10 % low. `make range-crossings` runs the ring bench there and at the other end of the spread at tt, ss and ff, each at -40 and 125 C and at 0.665 and 0.735 V, and ends SIGNOFF PASS on the cells as built. ff with the passives high reaches 4.92 GHz or more, ss with them low starts at 2.74 GHz or less, and the least band overlap is 10.0 MHz (3.0 LSB), at ss with the passives low, 125 C and 0.665 V (ring notes, Crossings). The ring bench's runs of `make crossings` at ss and -40 C, at ff with 0.665 V and 125 C, at tt with the resistors and capacitors set against each other and at tt at -40 and 125 C keep the three range rows with at least 89 MHz and 22 LSB of band overlap on the cells as built. The other blocks' crossings are in the datasheet.

The blocks were also measured on their own, outside sign-off, with the benches under `bench/`. Their figures and the design failures met on the way are in `doc/notes/`: the ring and its crossings, the bias and DAC, the pulse generator and injector, the model, the logic, the divider and the buffers, the supply-induced jitter, the phase spacing and the flow. The flicker fit that sets the ring's ratio is in `doc/flicker_fit.md`. The design review and its tests are in `doc/design_review.rst`, and the datasheet in `doc/datasheet.md`. `make plots` draws the tuning curves, the lock transient, the phase noise by source and the routed logic into `doc/plots/`.

The `loop` bench takes the two-run form that the specification allows where the transistor loop would take over 30 minutes a corner. The settling is the model's, on the behavioural ring, the correction curve of the whole circuit and the tuning runs at that corner: from the preset, with the edge 80 % of the curve's span late and then early, through reference steps of +20 ps at period 16 and -20 ps at period 28, with the tracking filter's rule, and lock judged on the last ten of 48 periods. On transistors every deck starts in lock. One step run of 15 reference periods from the held code nearest the target, with the tracking filter in co-simulation, moves the reference 20 ps later at the third edge and back at the ninth, must hold 16 ring cycles in every period and take each step back, and gives the transistors' step bandwidth of each sign. Runs of 5 periods hold the codes that the correction curve places inside the detector's window, each started at its rest from the curve's rest lead and judged on its last three periods. A code reads early or late when its detector reads that way in the tracking filter's share of those periods or more, and is held otherwise. The bench then runs the codes beyond, one on each side at a time, until the code above reads early and the code below reads late. Tracking rests at every code between, and the spur row reads each of those runs on all five phases and takes the worst phase of the worst code. With no code between, tracking steps between the two, and both count. `locked` needs the step run, the settling and every resting-code run. Each deck holds the reference and, where it has one, the divider through its operating point, runs with 2 ps steps, and starts again with the next operating point option (plain, `noopiter`, `gminsteps=50`, `rshunt=1e12`, then `uic`) or with 1.5 ps and then 1 ps steps if it stops short, printing each attempt (loop notes).

## Sign-off cost

Each bench prints the CPU seconds of every deck it ran, retries included (`DECK_cpu_s`), and its own CPU with every process it waited for (`bench_cpu_min`). The figures below come from the whole `.ci/run` of commit `535e00a` on a clean clone beside a copy of the shared folder, with an empty HOME, on 8 cores (`/usr/bin/time -v bash .ci/run`). It took 43.3 minutes of wall time and 217.5 CPU-minutes of user and system time, over the 200 CPU-minutes of the architecture's Budgets (listed). On a two-core machine that is about 109 minutes. All four planted faults were caught. The whole `.ci/run` of commit `9d7b2bf`, run the same way on the same decks, read every figure of `values.csv` the same in 39.9 minutes and 203.7 CPU-minutes. The verdict judges the specification's rows, and the plan's targets and the runs not yet made stay open under the project's own keys in `signoff/pending`.

| bench | tt | ss | ff | all corners | allotment a corner |
|---|---|---|---|---|---|
| `ring` | 3.66 | 3.40 | 3.96 | 11.02 | 4 |
| `dj` | 11.02 | 10.67 | 9.84 | 31.53 | 7 |
| `spacing` | 1.62 | 1.63 | 1.38 | 4.63 | 3 |
| `model` | 12.62 | 12.46 | 15.59 | 40.67 | 8 |
| `loop`, with its own preset and correction curve | 23.38 | 23.06 | 25.27 | 71.71 | 24 |
| fault `injector_quarter`, the `model` bench | 9.31 | 8.50 | 12.52 | 30.33 | |
| fault `phase_order`, the `spacing` bench | 1.18 | 1.24 | 1.33 | 3.75 | |
| `logic` bench and fault `ftl_direction` | | | | 0.51, 0.69 | 2 |
| `flow` bench and fault `sdc_port` | | | | 10.33, 10.95 | 10 |
| the build, the tests and the sign-off command's own work | | | | 1.4 | |
| whole `.ci/run` | | | | 217.5 | 200 |

CPU-minutes, each from the bench's `bench_cpu_min`, and the build's share from the run's whole time less the benches. One run's CPU moves by up to a fifth with the machine's load: the whole run of commit `acde6f4` took 189.2 CPU-minutes and that of commit `18af797`, on the same decks, 171.6. In the run of commit `535e00a` the `loop` bench held two resting runs at tt and ss and one at ff. It now runs every code where tracking rests and the code beyond each side, three at tt, four at ss and three at ff (`loop` bench through `signoff sim` on commit `2bf931a`), about 12 CPU-minutes more at the 2 to 2.6 CPU-minutes of a resting deck (ring and loop bench notes, Figures against the time step). The `model` bench, 9.9 to 12.7 CPU-minutes a corner in that run, took 12.5 to 15.6, its correction steps deck 7.5 to 10.5 of them, and the `dj` bench 9.8 to 11.0 against 8.2 to 8.6. Neither deck set changed, and the part of their rise that the machine's load explains was not separated. Each bench's decks and their CPU against the long decks they replaced are in the notes of the ring, the supply-induced jitter, the phase spacing, the model, and the ring and loop bench.

Two mismatch decks of the `spacing` bench at ss (seeds 1 and 5), and one of its planted fault's run (seed 8 at ss), stopped at their first operating point and solved on their second attempt with `noopiter`. Every other deck reached its stop time at its first step and operating point option, and no tuning group ran again alone. The ring's tuning decks guess every buffer and stack at the held ring's levels (ring notes), and every deck whose reference fires the detector's clocks starts at 1.5 ps at ff, where the quarter-size injector's correction deck had stopped on 2 ps steps at the late clock's edge (model notes, Decks that stop short).

Each bench's time-out in `signoff/ilcm.toml` covers its wall time on two cores with room to spare. Run with `taskset` on two cores, two benches at a time as `signoff run -j 2` runs them on such a machine, on the decks of commit `9001a4d`, the `loop` bench at ss took 15.9 minutes beside the `model` bench at ff, which took 10.9, and the `dj` bench at ff 10.7 minutes beside the `ring` bench at ff, which took 3.8. The flow took 6.6 minutes and its fault 8.7 on at most two cores (flow notes). In the whole `.ci/run` of commit `8094334`, on another machine of eight cores whose unchanged benches took 1.4 to 2.2 times the CPU of the run of commit `535e00a`, the `model` bench at ff passed its 20-minute time-out, the `dj` benches took 17 to 18 of their 20 minutes and the `loop` benches 32 to 38 of their 45. The time-outs are 60 minutes for `loop`, 40 for `model` and `dj`, 8 for `ring`, 5 for `spacing` and `logic` and 25 for `flow`.

## Running it

The project needs `signoff`, the machine's sign-off command, together with ngspice 45, Icarus Verilog, Verilator with g++, Tcl and Python 3 with NumPy, SciPy, pytest, Matplotlib and Pillow, and the OpenROAD flow scripts for the logic. `signoff run` judges every row of the specification on the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list in `signoff/pending`.

On a fresh machine, from the repository root:

```
make loop        # the closed transistor loop at tt, through signoff sim
make test        # the model's pytest cases, the tracking filter's test and the reset test
```

Every bench has a make target of its name in `signoff/ilcm.toml`, which runs it through `signoff sim` into `build/sim/BENCH/CORNER` and then prints its figures. `make loop CORNER=ss` runs another corner, `make ring` the ring's tuning bench, `make model` the model bench, `make dj` and `make spacing` the supply-induced jitter and phase spacing benches, `make logic` the logic's self-checking bench, and `make flow` takes the logic through the stock OpenROAD flow for asap7 (dj, spacing and flow notes). The logic and flow benches sit at one corner. The transistor benches run their decks at most two at a time through one deck runner and print a line as each deck starts and ends (the bench's `decks.log`), a line for each retry, and beside each figure of the limits file the decks it comes from (ring and loop bench notes, Deck runner). `make wire2` runs every transistor and model bench at 1x and 2x wire and writes the margin table of the datasheet, `make area` prints each block's device footprint, `make power` meters each block's supply in a copy of a loop run's resting deck, and `make plots` draws the plots in `doc/plots/` from fresh runs, or from a run folder given as `PLOTS_RUN`. `make range-crossings` judges the ring's three range rows with the passives at either end of their spread at tt, ss and ff, over the whole supply and temperature range, through `signoff run bench/crossings.toml`, a configuration of the project's own that CI does not run. `make crossings` runs it and then the ring and every block's shortest bench at the other crossings of the corners, and `make hold CORNER=tt` sweeps the hold range. `make logic-tables` rewrites the measured tuning tables in `tests/cases/` that the logic bench uses, and the correction curves beside them are written by `bench/correction.tcl`. `.ci/run` builds everything from source, runs `make test`, then `signoff run signoff/ilcm.toml` whole with one bench command a core, and prints the pending list.

## Layout

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ilcm.sp` |
| `rtl/` | SystemVerilog logic |
| `bench/` | one Tcl deck writer a bench, the block check benches, the configuration of the range rows at the crossings, the co-simulation wrapper and the logic bench's harness |
| `bench/lib/` | the helpers that the benches source: file helpers, the one deck runner, the corner table, the tuning runs, the whole-`ilcm` decks and the loop bench's transistor runs |
| `model/nukilcm/` | Python measurements and the phase-noise model |
| `tests/` | pytest cases, the logic's reset test, the planted faults and the generated tables and curves in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/` | the logic's OpenROAD design folder, `config.mk` and `constraint.sdc` |
| `doc/` | the datasheet, the design review, the flicker fit and the design notes |
