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
   bias --vbn--> idac --vsn, vsp--> ring (n0..n4) --> outbuf x5 --> ph0..ph4
```

The ring's rising edges come in the order n0, n2, n4, n1, n3, so ph0 to ph4 are n0, n2, n4, n1 and n3 through non-inverting phase buffers. Every ring node carries the same load: one phase buffer, one tap buffer and one injector device, real or dummy. The band reaches the ring and the pulse generator's replica stages as seven thermometer lines, band1 to band7, decoded in the logic.

## Results

Figures come from the sign-off run of `.ci/run` on a clean clone of the commit that brought the phase buffers, read from its bench logs, on schematic transistors with every stated wire load, unless the run column names the model or another run. That run had not ended when these figures were written: the `loop` bench at ff, the `dj` bench and the planted faults were still running, so the loop's ff figures come from the sign-off run before the phase buffers (marked earlier run), and the `dj`, `logic` and `flow` figures from `signoff sim` of each bench. The figures beside the rows, below, come from the run before the phase buffers, whose ring ran about 3.5 % faster at a fixed code. ss is 0.665 V and 125 C, ff is 0.735 V and -40 C. Rows not met, and parts not built, are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, range 0, band 0, code 0 | 3.5 GHz or less | 2.23 GHz | 2.41 GHz | 1.93 GHz | `ring` bench |
| highest frequency, range 3, band 7, code 63 | 4.5 GHz or more | 5.17 GHz | 4.89 GHz | 4.94 GHz | `ring` bench |
| least overlap of adjacent bands | 1 MHz or more | 97 MHz | 97 MHz | 69 MHz | `ring` bench |
| integrated random jitter, 10 kHz to 125 MHz | 4 ps or less | 2.50 ps | 1.96 ps | 2.79 ps | `model` bench, model |
| phase-step bandwidth | 10 to 25 MHz | 19.6 MHz | 16.7 MHz | 22.7 MHz | `model` bench, model |
| cold start, reset to lock | 20 us or less | 17.2 us | 17.2 us | 17.2 us | `model` bench, model and real logic |
| closed loop reaches and holds lock | 1 | 1 | 1 | 1 (earlier run) | `loop` bench, two-run form: transistors started in lock, settling on the model |
| reference spur at 250 MHz offset | -30 dBc or less | -39.4 dBc | -36.9 dBc | -28.1 dBc (not met, earlier run) | `loop` bench |
| model against transistors, step bandwidth | 20 % or less | 4.5 % | 1.4 % | 16.0 % (earlier run) | `loop` bench |
| power, every analog block, 4.0 GHz | 6.5 mW or less | 2.28 mW | | | `loop` bench |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` bench and reset test, two listed misses |
| supply-induced jitter, 1 mV at 20 MHz on the ring supply | 30 ps or less (stretch 15 ps) | 5.06 ps | 8.49 ps | 8.79 ps | `dj` bench, `signoff sim` before the phase buffers |
| phase spacing, eight fixed mismatch seeds | 1.5 ps or less | 1.27 ps | 1.02 ps | 1.61 ps (not met) | `spacing` bench |
| routed logic, setup and hold slack at the slow and fast corners with a 5 % derate | 0 ns or more | 0.959, 0.027 ns | | | `flow` bench, routed logic, `signoff sim` |
| routed logic, violations after detailed route and power at 250 MHz | 0, 0.5 mW or less | 0, 0.352 mW | | | `flow` bench, routed logic, `signoff sim` |

Beside the rows, the same runs print the following figures.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| range 1, band 3, code 32 | 3.29 GHz | 3.40 GHz | 2.95 GHz | `ring` bench |
| DAC LSB in frequency | 0.137 to 0.167 % | 0.106 to 0.149 % | 0.137 to 0.173 % | `ring` bench |
| coverage of one range setting | 1.63 | 1.53 | 1.72 | `ring` bench |
| d ln f / d ln vdd at 4.0 GHz | +0.00 | +0.54 | -0.28 | `ring` bench |
| d ln f / d ln I of the starving current | 0.68 to 0.84 | 0.51 to 0.72 | 0.80 to 0.90 | `ring` bench |
| L(1 MHz), free-running ring | -75.7 dBc/Hz | -78.6 dBc/Hz | -74.9 dBc/Hz | `model` bench, model |
| beta late, early (correction curve's slope at zero error) | 0.318, 0.338 | 0.369, 0.374 | 0.359, 0.335 | `model` bench, correction curve |
| hold range late, early | 0.358 %, 0.495 % or more | 0.384 %, 0.564 % or more | 0.360 %, 0.633 % or more | `model` bench, correction curve |
| tdz, window centre from the tap's edge | 15.1 ps, -1.9 ps | 14.4 ps, +12.0 ps | 15.2 ps, -14.5 ps | `model` bench, correction curve |
| step bandwidth, +20 and -20 ps steps, transistors | 17.2, 15.6 MHz (model 16.7, 15.0) | 18.9, 18.3 MHz (model 18.6, 17.8) | 23.2, 20.0 MHz (model 21.8, 17.3) | `loop` bench, step runs |
| spur of the step runs' code, of the higher and of the lower resting code, with that code's detector reads in its last ten periods | -39.3, -28.8 (10 reads, left out), -37.9 dBc (0 reads) | -40.8, -39.6 (10 reads, left out), -36.0 dBc (0 reads) | -27.4, -28.1 dBc (one held code, 22, 0 reads) | `loop` bench |

The model's jitter is an estimate from simulated impulse sensitivities and `.noise` of every device at the cycle's bias points, never from a noisy transient. The thermal noise of the bias and DAC reaches every ring stage at once through vsn and vsp, so the bias cell runs at sixteen times and the DAC's base, sum and units at twelve times their first cut's current, its feeds and ring diodes at six times, with filters of 80 pF on vbn, 10 pF on vsn and 6.6 pF on vsp. Bias and DAC draw about 1.4 mW of the power row at tt. At tt the bias output, the DAC's base, its sum and its feeds each give 1.2 to 1.35 ps of the jitter and the ring's own devices 0.76 ps (bias and DAC notes).

The crossings of the corners (ss at -40 C, ff at 0.665 V and 125 C, the passives against the transistors at tt, and tt at -40 and 125 C) keep the three range rows, at least 20 LSB of band overlap and an LSB of 0.124 to 0.173 % in one `make crossings` run on the cells as built (ring notes).

The blocks were also measured on their own, outside sign-off, with the benches under `bench/`. Their figures and the design failures met on the way are in `doc/notes/`: the ring and its crossings, the bias and DAC, the pulse generator and injector, the model, the logic, the divider and the buffers. The flicker fit that sets the ring's ratio is in `doc/flicker_fit.md`. The design review and its tests are in `doc/design_review.rst`.

The `loop` bench takes the two-run form that the specification allows where the transistor loop would take over 30 minutes a corner. The settling is the model's, on the behavioural ring, the correction curve of the whole circuit and the tuning runs at that corner: from the preset, with the edge 80 % of the curve's span late and then early, through reference steps of +20 ps at period 16 and -20 ps at period 28, with the tracking filter's rule, and lock judged on the last ten of 48 periods. On transistors four decks start in lock. Two step runs of ten reference periods from the held code nearest the target, with the tracking filter in co-simulation, move the reference by +20 and -20 ps at the fourth edge, and each must hold 16 ring cycles in every period and take the step back, which gives the transistors' step bandwidth of each sign. Two runs of 20 periods hold the highest and lowest codes that the correction curve places inside the detector's window. `locked` needs every one of these runs. The spur row takes the worse of the resting runs whose detector reads one way in fewer than 24 of 32 periods, the tracking filter's threshold, since a code that reads more often is one that tracking steps away from. Where neither is held, it takes the step runs' first three periods, at the code that their tracking filter keeps. Each deck holds the divider and the reference through its operating point, runs with 2 ps steps, and starts again with the next operating point option or with 1.5 ps and then 1 ps steps if it stops short (loop notes). The step each deck finished with is printed beside the figures.

In the last sign-off run of `.ci/run` on 8 cores from a clean clone, `signoff run -j 12` started every bench command together, and their wall times under that load were 11 to 12 minutes for each `ring` corner, 17 to 18 for the `model` bench at tt and ss and 21 at ff, 25 for the `loop` bench at tt and ss and 29 at ff, and under a minute for `logic`. The rows took 29 minutes. The two planted faults rerun the `model` bench at every corner and the `logic` bench, which took 10 minutes, and both were caught (the quarter-size injector at 1.4 to 4.5 MHz). The whole `.ci/run` took 40 minutes and 262 CPU-minutes, against the 30 minutes aimed at for CI. In `signoff sim` runs at tt with each ngspice run's CPU time taken, the `loop` bench spent 21 of its 47 CPU-minutes on the two resting runs, 12 on the two step runs, 10 on the correction curve and 5 on the tuning runs, and the `model` bench 7 of its 17 on the correction curve (loop notes). Where a weak injector's hold range leaves out the preset's error, the model takes the step at the held code nearest the target, as tracking would (model notes).

## Running it

The project needs `signoff`, the machine's sign-off command, together with ngspice 45, Icarus Verilog, Verilator with g++, Tcl and Python 3 with NumPy, SciPy, pytest, Matplotlib and Pillow, and the OpenROAD flow scripts for the logic. `signoff run` judges every row of the specification on the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list in `signoff/pending`.

On a fresh machine, from the repository root:

```
make loop        # the closed transistor loop at tt, through signoff sim
make test        # the model's pytest cases, the tracking filter's test and the reset test
```

`make loop CORNER=ss` runs another corner, `make ring` the ring's tuning bench, `make model` the model bench and `make logic` the logic's self-checking bench. `signoff sim signoff/ilcm.toml dj --corner tt` and the same with `spacing` run the supply-induced jitter and phase spacing benches, and `make flow` takes the logic through the stock OpenROAD flow for asap7 (dj, spacing and flow notes). `make wire2` runs every transistor and model bench at 1x and 2x wire and writes the margin table of the datasheet, and `make area` prints each block's device footprint. `make crossings` runs the ring and bias benches at the crossings of the corners, and `make hold CORNER=tt` sweeps the hold range. `make logic-tables` rewrites the measured tuning tables in `tests/cases/` that the logic bench uses, and the correction curves beside them are written by `bench/correction.tcl`. `.ci/run` builds everything from source, runs `make test`, then `signoff run signoff/ilcm.toml` whole with every bench command started at once, and prints the pending list.

## Layout

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ilcm.sp` |
| `rtl/` | SystemVerilog logic |
| `bench/` | Tcl scripts that write and run the ngspice decks, the co-simulation wrapper and the logic bench's harness |
| `model/nukilcm/` | Python measurements and the phase-noise model |
| `tests/` | pytest cases, the logic's reset test, the planted faults and the generated tables and curves in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/` | the logic's OpenROAD design folder, `config.mk` and `constraint.sdc` |
| `doc/` | the datasheet, the design review, the flicker fit and the design notes |
