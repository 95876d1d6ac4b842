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

The ring's rising edges come in the order n0, n2, n4, n1, n3, so ph0 to ph4 are n0, n2, n4, n1 and n3 through non-inverting buffers. Every ring node carries the same load: one output buffer, one tap buffer and one injector device, real or dummy. The band reaches the ring and the pulse generator's replica stages as seven thermometer lines, band1 to band7, decoded in the logic.

## Results

Figures come from `signoff run` on schematic transistors with every stated wire load, unless the run column names the model. ss is 0.665 V and 125 C, ff is 0.735 V and -40 C. Rows not met, and parts not built, are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, range 0, band 0, code 0 | 3.5 GHz or less | 2.30 GHz | 2.49 GHz | 2.00 GHz | `ring` bench |
| highest frequency, range 3, band 7, code 63 | 4.5 GHz or more | 5.44 GHz | 5.11 GHz | 5.22 GHz | `ring` bench |
| least overlap of adjacent bands | 1 MHz or more | 96 MHz | 94 MHz | 66 MHz | `ring` bench |
| integrated random jitter, 10 kHz to 125 MHz | 4 ps or less | 10.5 ps (not met) | 6.6 ps (not met) | 11.7 ps (not met) | `model` bench, model |
| phase-step bandwidth | 10 to 25 MHz | 20.7 MHz | 26.5 MHz (not met) | 29.2 MHz (not met) | `model` bench, model |
| cold start, reset to lock | 20 us or less | 17.2 us | 17.2 us | 17.2 us | `model` bench, model and real logic |
| closed loop reaches and holds lock | 1 | 1 | 1 | no figure (deck stops) | `loop` bench |
| reference spur at 250 MHz offset | -30 dBc or less | -30.9 dBc | -30.0 dBc | no figure | `loop` bench |
| model against transistors, step bandwidth | 20 % or less | 5.1 % | 4.4 % | no figure | `loop` bench |
| power, every analog block, 4.0 GHz | 6.5 mW or less | 0.82 mW | | | `loop` bench |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` bench, two listed misses |
| supply-induced jitter, phase spacing, flow | | not built | | | |

Beside the rows, the same runs print the following figures.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| range 1, band 3, code 32 | 3.30 GHz | 3.41 GHz | 2.96 GHz | `ring` bench |
| DAC LSB in frequency | 0.137 to 0.177 % | 0.105 to 0.149 % | 0.136 to 0.173 % | `ring` bench |
| coverage of one range setting | 1.63 | 1.54 | 1.73 | `ring` bench |
| d ln f / d ln vdd at 4.0 GHz | +0.01 | +0.54 | -0.28 | `ring` bench |
| beta late, early (curve's slope at zero error) | 0.40, 0.40 | 0.46, 0.46 | 0.44, 0.41 | `model` bench, correction curve |
| hold range late, early | 0.37 %, 0.62 % or more | 0.40 %, 0.71 % or more | 0.36 %, 0.72 % or more | `model` bench, correction curve |
| tdz, window centre from the tap's edge | 14.8 ps, -1.2 ps | 14.3 ps, +15.1 ps | 14.9 ps, -11.9 ps | `model` bench, correction curve |
| step bandwidth, +20 and -20 ps steps | 20.3, 21.0 MHz | 24.9, 24.0 MHz | | `loop` bench |
| spur at the higher and lower resting code | -40.8, -30.9 dBc | -37.8, -30.0 dBc | | `loop` bench |

The spur sits near -31 dBc even within 0.04 % of zero error, so most of it is the pulse's own disturbance of each reference period rather than the resting error, and it leaves almost no margin. The crossings of the corners (ss at -40 C, ff at 0.665 V and 125 C, the passives against the transistors at tt) meet the three range rows in `make crossings` (ring notes).

The model's jitter is an estimate from simulated impulse sensitivities and `.noise` of every device at the cycle's bias points, never from a noisy transient. It is set by the thermal noise of the bias and DAC, which reaches every stage at once through vsn and vsp. The model notes give the fix, mirror currents and filter capacitors that cost about 0.42 mW for the 4 ps row, and it is not built yet.

The blocks were also measured on their own, outside sign-off, with the benches under `bench/`. Their figures and the design failures met on the way are in `doc/notes/`: the ring and its crossings, the bias and DAC, the pulse generator and injector, the model, the logic, the divider and the buffers. The flicker fit that sets the ring's ratio is in `doc/flicker_fit.md`. The design review and its tests are in `doc/design_review.rst`.

The transistor loop simulates 48 reference periods from the held code nearest the target, with reference steps of +20 ps at period 16 and -20 ps at period 28, and judges lock on the last ten. Two more runs of 20 periods hold the highest and lowest codes that the detector's window holds, for the spur. Each deck runs with 2 ps steps, and a deck that stops with "timestep too small" starts again with 1.5 ps and then 1 ps steps, which the ff corner needs (loop notes); the step each deck finished with is printed beside the figures.

In a whole `signoff run` on 8 cores from a clean clone, all benches start together, and their wall times under that load were about 13 minutes for each `ring` corner, 24 to 27 for each `model` corner, 39 to 44 for each `loop` corner and under a minute of CPU for `logic`. The rows took 45 minutes of wall time, and the two planted faults add a rerun of the `model` bench at every corner and of the `logic` bench. That is over the 30 minutes aimed at for CI, and the loop's main run and the correction-curve deck, which both the `model` and `loop` benches run, are most of it.

## Running it

The project needs `signoff`, the machine's sign-off command, together with ngspice 45, Icarus Verilog, Verilator with g++, Tcl and Python 3 with NumPy, SciPy and pytest. `signoff run` judges every row of the specification on the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list in `signoff/pending`.

On a fresh machine, from the repository root:

```
make loop        # the closed transistor loop at tt, through signoff sim
make test        # the model's pytest cases, the tracking filter's test and the reset test
```

`make loop CORNER=ss` runs another corner, `make ring` the ring's tuning bench, `make model` the model bench and `make logic` the logic's self-checking bench. `make crossings` runs the ring and bias benches at the crossings of the corners, and `make hold CORNER=tt` sweeps the hold range. `make logic-tables` rewrites the measured tuning tables in `tests/cases/` that the logic bench uses, and the correction curves beside them are written by `bench/correction.tcl`. `.ci/run` builds everything from source, runs `make test`, then `signoff run signoff/ilcm.toml` whole, and prints the pending list.

## Layout

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ilcm.sp` |
| `rtl/` | SystemVerilog logic |
| `bench/` | Tcl scripts that write and run the ngspice decks, the co-simulation wrapper and the logic bench's harness |
| `model/nukilcm/` | Python measurements and the phase-noise model |
| `tests/` | pytest cases, the logic's reset test, the planted faults and the generated tables and curves in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the flicker fit and the design notes |
