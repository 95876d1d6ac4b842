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

RESULTS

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
