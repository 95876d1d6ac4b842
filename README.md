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

RESULTS_TABLE

The model's jitter is an estimate from simulated impulse sensitivities and `.noise` of every device at the cycle's bias points, never from a noisy transient. It is set by the thermal noise of the bias and DAC, which reaches every stage at once through vsn and vsp. The model notes give the fix, mirror currents and filter capacitors that cost about 0.42 mW for the 4 ps row, and it is not built yet.

The blocks were also measured on their own, outside sign-off, with the benches under `bench/`. Their figures and the design failures met on the way are in `doc/notes/`: the ring and its crossings, the bias and DAC, the pulse generator and injector, the model, the logic, the divider and the buffers. The flicker fit that sets the ring's ratio is in `doc/flicker_fit.md`. The design review and its tests are in `doc/design_review.rst`.

BENCH_TIMES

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
