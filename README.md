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
                                            | band1..band7, d0..d5, inj_en, r0 r1
                                            v
   bias --vbn--> idac --vsn, vsp--> ring (n0..n4) --> outbuf x5 --> ph0..ph4
```

The ring's rising edges come in the order n0, n2, n4, n1, n3, so ph0 to ph4 are n0, n2, n4, n1 and n3 through non-inverting buffers. Every ring node carries the same load: one output buffer, one tap buffer and one injector device, real or dummy. The band reaches the ring and the pulse generator's replica stages as seven thermometer lines, band1 to band7, decoded in the logic.

## Results

Figures come from `signoff run` on schematic transistors with every stated wire load, unless the run column says otherwise. ss is 0.665 V and 125 C, ff is 0.735 V and -40 C. Rows not met, and parts not built, are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 code 0 | 3.5 GHz or less | 2.80 GHz | 2.07 GHz | 3.27 GHz | `ring` bench |
| highest frequency, band 7 code 63 | 4.5 GHz or more | 5.09 GHz | 3.74 GHz (not met) | 6.16 GHz | `ring` bench |
| least overlap of adjacent bands | 1 MHz or more | 79 MHz | -100 MHz (not met) | 482 MHz | `ring` bench |
| closed loop reaches and holds lock | 1 | 1 | 0 (4.0 GHz out of range) | 0 (slips 3.5 ps a period) | `loop` bench |
| reference spur at 250 MHz offset | -30 dBc or less | -45.9 dBc | not locked | not locked | `loop` bench |
| power, every analog block, 4.0 GHz | 6.5 mW or less | 0.67 mW | | | `loop` bench |
| integrated random jitter | 4 ps or less | not built | | | model |
| supply-induced jitter | 30 ps or less | not built | | | `dj` bench |
| phase spacing | 1.5 ps or less | not built | | | `spacing` bench |
| cold start, bandwidth, model agreement | | not built | | | model |
| logic bench, reset test, flow | | not built | | | logic |

Beside the rows, the same runs print the following figures. The spur at tt is that of the preset code after one tracking decision, not yet of the codes where tracking comes to rest.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| frequency at band 3, code 32 | 3.70 GHz | 2.70 GHz | 4.46 GHz | `ring` bench |
| DAC LSB in frequency | 0.156 % | 0.075 % | 0.31 % | `ring` bench |
| widest band step | 49 LSB | 109 LSB | 22 LSB | `ring` bench |
| preset band and code for 4.0 GHz | 4, 38 | 7, 63 | 1, 39 | `loop` bench |
| share of a phase step removed each period, +20 and -20 ps steps | 0.12, 0.33 | | | `loop` bench |
| ring supply (ring, bias, DAC and pulse generator), of the power above | 0.53 mW | | | `loop` bench |

The share of a phase step removed each period differs with the step's sign in the transistor loop at tt (0.12 against 0.33), while the ring-and-injector bench gives 0.356 and 0.359 at zero frequency error. The loop runs with the small frequency error of its preset code, so the difference is listed as open until the model is compared with it.

The blocks were also measured on their own, outside sign-off, with the benches under `bench/` (`make checks CORNER=tt`). Their figures and the design failures met on the way are in `doc/notes/`. The flicker fit that sets the ring's fin ratio is in `doc/flicker_fit.md`. The design review and its tests are in `doc/design_review.rst`.

The transistor loop simulates 60 reference periods with phase steps of +20 ps at period 20 and -20 ps at period 35, and judges lock on the last ten. One corner of the `loop` bench took about 12 CPU-minutes at tt in the sign-off run, under the 30 minutes that would call for a behavioural settling run, so the loop is simulated on transistors in one run at every corner. A whole `signoff run` took 13 minutes of wall time on 8 cores, with the six bench runs in parallel.

The loop was first closed with bench-only behavioural models of the ring, injector and divider (`make loop-behavioural`, `bench/behavioural/`), with every other block on transistors. That run locked at tt with a beta of 0.64 to 0.69 from the stronger behavioural injector. Sign-off does not accept its figures, because they do not come from the configured netlist.

## Running it

The project needs `signoff`, the machine's sign-off command, together with ngspice 45, Icarus Verilog, Verilator, Tcl and Python 3 with NumPy, SciPy, pytest and matplotlib. `signoff run` judges every row of the specification on the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list in `signoff/pending`.

On a fresh machine, from the repository root:

```
make loop        # the closed transistor loop at tt, through signoff sim
make test        # the model's pytest cases and the tracking filter's test
```

`make loop CORNER=ss` runs another corner and `make ring` the ring's tuning bench. `.ci/run` builds everything from source, runs `make test`, then `signoff run signoff/ilcm.toml` whole, and prints the pending list.

## Layout

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `ilcm.sp` |
| `rtl/` | SystemVerilog logic |
| `bench/` | Tcl scripts that write and run the ngspice decks, the co-simulation wrapper and the bench-only behavioural models |
| `model/nukilcm/` | Python measurements and the phase-noise model |
| `tests/` | pytest cases, the logic's self-checking tests and their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the flicker fit and the design notes |
