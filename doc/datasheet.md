# nukilcm datasheet

nukilcm multiplies a 250 MHz reference by 14, 16 or 18 to 3.5, 4.0 or 4.5 GHz and delivers five phases 72 degrees apart to the interpolators of four receive lanes. A five-stage current-starved inverter ring on ASAP7 low-threshold FinFETs at 0.7 V is pulled into phase once every reference period by an NMOS injector, and a digital frequency-tracking loop keeps the ring's free-running frequency on N times the reference by stepping a 6-bit current DAC. A start-up sequencer sets the range trim, the band and the code from counts of the divided ring before it turns injection on. It is a pre-layout design on the kit's predictive models, and every figure below comes from the transistor schematic or from the phase-domain model, as its row says.

## Operation

After reset the sequencer holds the ring at range 1, band 3, code 32 with injection off while the bias starts, then picks the range setting, searches the band and steps the code from counts of the divider's output against the reference. It then turns injection on and waits for one clean lock window. The whole sequence takes 4,304 reference cycles (17.2 us) at every corner.

| state | action | cycles of 4 ns |
|---|---|---|
| BIAS | bias and ring start, injection off, range 1, band 3, code 32 | 128 |
| RANGE | one 256-cycle count, then the range setting that puts the target nearest the middle of its coverage | 256 |
| BAND | binary search of the band at code 32 on 256-cycle windows, the nearer of the two bracketing bands kept | 1,056 |
| CODE | three measured-error steps on 256, 1,024 and 1,024 cycles | 2,352 |
| INJECT | injection on, tracking pulls in | 256 |
| TRACK | lock window | 256 |

In TRACK the tracking filter adds one for each late sample and subtracts one for each early sample of the ring's tap, and steps the code by one LSB when 32 cycles sum to 24 or more either way. A code at an end stop starts a hop to the adjacent band, which clears lock for one 1,024-cycle count and restarts nothing. Lock is asserted after a window of 256 divider edges (plus or minus one) with injection on, no tracking step and never both early and late. A wrong count, early and late together in two windows in a row, or a reference missing for eight divider cycles asserts `lol` and restarts the sequencer. If the code reaches an end stop in both bracketing bands, or the target lies outside every band and range, `cal_fail` is asserted and the sequencer holds.

Setting `inj_off` or `override` freezes the codes in use, clears lock and restarts nothing. Clearing either, a ratio change or the restart bit restarts the sequencer.

## Ports

The analog top level (`cells/ilcm.sp`, subcircuit `ilcm`):

| port | direction | function |
|---|---|---|
| `vdd` | supply | 0.7 V for the buffers, the reference receiver, the divider and the phase detector |
| `vring` | supply | 0.7 V for the ring, its bias and DAC, and the pulse generator |
| `vss` | supply | ground |
| `ref_pad` | input | 250 MHz reference, driven through 100 ohm with 40 ps edges |
| `inj_en` | input | injection on |
| `rst_n` | input | divider reset, active low |
| `r0`, `r1` | input | ratio 14, 16 or 18 (`r1 r0` = 00, 01, 10) |
| `band1` to `band7` | input | band, thermometer coded |
| `d0` to `d5` | input | DAC code |
| `range0`, `range1` | input | range trim |
| `ref` | output | received reference, the logic's `clk_ref` |
| `div` | output | divided ring |
| `early`, `late` | output | phase detector samples, held for one reference period |
| `ph0` to `ph4` | output | phases at 0, 72, 144, 216 and 288 degrees, 8 fF each |

The logic (`rtl/ilcm_ctrl.sv`) runs on `clk_ref`, with the divider's edge counter and the reference watchdog on `div`:

| port | direction | function |
|---|---|---|
| `clk_ref`, `div` | input | reference and divided ring |
| `rst_n` | input | reset, active low |
| `early`, `late` | input | phase detector samples |
| `reg_we`, `reg_addr[2:0]`, `reg_wdata[7:0]` | input | register write port |
| `reg_rdata[7:0]` | output | register read data |
| `band1` to `band7`, `range0`, `range1`, `d0` to `d5`, `inj_en`, `r0`, `r1` | output | codes to the analog top level |
| `div_rst_n` | output | divider reset |
| `lock`, `lol`, `cal_fail` | output | lock, loss of lock and calibration failure |

## Registers

| address | name | bits |
|---|---|---|
| 0 | CTRL | [1:0] ratio (0: 14, 1: 16, 2: 18, 3: reserved, kept at the old value), [2] inj_off, [3] override, [4] restart |
| 1 | BAND_OVR | [2:0] band and [4:3] range used while override is set |
| 2 | CODE_OVR | [5:0] DAC code used while override is set |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_fail, [5:3] sequencer state (read only) |
| 4 | BAND | [2:0] band and [4:3] range in use (read only) |
| 5 | CODE | [5:0] DAC code in use (read only) |

## Results

ss is 0.665 V and 125 C with the passives 10 % high, ff is 0.735 V and -40 C with the passives 10 % low. "Schematic" is the transistor schematic with every stated wire load, "model" is the phase-domain model fitted to that corner's own block runs. Every figure comes from the sign-off run of `.ci/run` on a clean clone of commit `535e00a`, on the schematic unless the run column names the model or another run, and the README's results table gives the figures printed beside these rows.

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

The supply-induced figure leaves out the pattern that repeats every reference period, which is the reference spur seen in time and is judged by the spur row. With that pattern kept the locked run reads 9.38, 15.62 and 13.39 ps at tt, ss and ff, which meets the 30 ps row and misses the 15 ps stretch row at ss (dj notes). The spur row fails at ss at code 44, the lower code where tracking rests (listed), with the detector's window 22.7 ps after the tap's edge there (pulse generator notes). The loop and correction decks run on 2 ps steps at tt and ss and on 1.5 ps at ff. On 2 ps steps the same decks read the spur 5 to 8.5 dB better than on 0.5 ps steps, and on 1.5 ps steps 2.8 to 3.3 dB better (ring and loop bench notes, Figures against the time step). The spur row therefore gives at tt and ff the worst figure of those decks run by hand on 0.5 ps steps, on the cells of commit `acde6f4` before the DAC's present range segments, beside the bench's own. The margins at tt and ff, 2.3 dB at code 29 and 4.1 dB at code 44, are smaller than the difference at their steps, and no deck of the present cells has been run on steps under 2 ps at tt (listed). The spacing row's figures are a new draw of the mismatch on the same ring and buffers, since the DAC's two fewer devices shifted every later device's offset (spacing notes). Rows not met are listed with their reasons in `signoff/pending`.

## Power by block

Power of each block at tt, 4.0 GHz, locked at the held code with every phase loaded by 8 fF, from `make power` on the resting deck of the `loop` bench at tt in the sign-off run of commit `3b493dd`, whose resting runs lasted 20 periods (schematic). On the present bench's shorter decks the metered copy of the deck stops at its first time points, so the table was not made again (pending list). The check meters each instance's supply pin with a 0 V source in a copy of the deck, averages over the three reference periods that the loop bench's `power_mw` uses, and fails if the meters' sum and the supplies differ by more than 1 %. They agree within 1e-6 %, and with the loop bench's 2.277 mW within 0.03 %.

| block | instances | power (mW) | share |
|---|---|---|---|
| reference receiver | 1 | 0.0004 | 0.0 % |
| bias | 1 | 0.729 | 32.0 % |
| DAC | 1 | 0.844 | 37.1 % |
| ring | 1 | 0.510 | 22.4 % |
| pulse generator | 1 | 0.048 | 2.1 % |
| phase buffers | 5 | 0.120 | 5.3 % |
| tap buffers | 2 | 0.020 | 0.9 % |
| divider | 1 | 0.005 | 0.2 % |
| detector | 1 | 0.001 | 0.1 % |
| total | 14 | 2.276 | 100 % |

The injector has no supply pin. It pulls n0 toward ground through its starving device, so its charge is drawn by the ring stage that restores n0 and is counted in the ring's row. The bias and DAC carry their noise currents (Results), and the routed logic adds 0.358 mW at 250 MHz (flow bench).

## Start-up timing

The sequencer's states take the fixed cycle counts of the table in Operation, 4,304 reference cycles (17.2 us) from reset to lock at every corner, from the `model` bench's cold start on the real logic. The bias and DAC start from a discharged state inside the 512 ns of BIAS. The `model` bench ramps their supply from zero with every node discharged, reads the time for vsn and vsp to settle (`bias_settle_ns`) and fails beyond BIAS. They settle in 217 ns at tt, 274 ns at ss and 168 ns at ff, mostly vbn charging its 80 pF filter (bias and DAC notes). After a ratio write, a restart or a loss of lock the sequence begins again at BIAS. A band hop in TRACK takes one 1,024-cycle count and clears lock until a clean window follows.

## Plots

`make plots` draws these from fresh sign-off simulations of the `ring`, `model`, `loop` and `flow` benches, and `make plots PLOTS_RUN=DIR` from a run that exists. The ones shown come from the sign-off run of commit `535e00a`, and each names its run and source.

| plot | shows | source |
|---|---|---|
| `plots/tuning.png` | every band and range at tt, ss and ff against code, with the 3.5, 4.0 and 4.5 GHz targets | `ring` bench, schematic |
| `plots/lock.png` | ph0's edge after each reference edge through the +20 and -20 ps steps at tt | `loop` bench step runs of commit `535e00a`, schematic, tracking filter in co-simulation |
| `plots/phase_noise.png` | phase noise by source, free-running and locked, with the 10 kHz to 125 MHz band | phase-domain model at tt |
| `plots/layout.png` | the routed `ilcm_ctrl` | `flow` bench, routed logic |

![tuning curves](plots/tuning.png)

![lock transient](plots/lock.png)

![phase noise by source](plots/phase_noise.png)

![routed logic](plots/layout.png)

## Margins at doubled wire load

`make wire2` runs the `ring`, `dj`, `spacing`, `model` and `loop` benches at tt, ss and ff with the stated wire loads and with them doubled (`signoff sim ... --at wire=1,2`), and `python3 -m nukilcm.margins` writes the table of each row's limit, figure and margin at 1x and 2x into `doc/margins.md`, which says which command made it. It has not been run yet, so no margin at 2x wire is given here, and the item stays in `signoff/pending`.

## Crossings

The passives against the transistors are ff with the passives 10 % high and ss with them 10 % low. The ring bench ran there and at the other end of the spread at tt, ss and ff, each at -40 and 125 C and at 0.665 and 0.735 V, in 24 runs of `make range-crossings`, which ended SIGNOFF PASS on the cells as built. It also ran at ss with -40 C, at ff with 0.665 V and 125 C, at tt with the resistors and capacitors set against each other (rscale 0.9 with cscale 1.1, and the reverse) and at tt at -40 and 125 C. Each other block's shortest bench ran once, outside CI, at ss with -40 C, at ff with 0.665 V and 125 C and at tt with the resistors and capacitors set against each other, on the cells before the phase buffers, and the divider, buffers, detector, pulse generator and injector also at the passives against the transistors. The bias and DAC bench has not run at the crossings on the present range trim.

| block | bench | result at the crossings | notes |
|---|---|---|---|
| ring, passives against the transistors and at the other end, whole supply and temperature range | `make range-crossings` | range rows met in all 24 runs, fmax 4.92 GHz or more at ff with the passives high, fmin 2.74 GHz or less at ss with them low, least band overlap 10.0 MHz (3.0 LSB) at ss with the passives low, 125 C and 0.665 V, LSB 0.067 to 0.204 % (listed) | ring notes |
| ring, other crossings | `ring` through `signoff sim --at` | range rows, at least 89 MHz and 22 LSB of band overlap and an LSB of 0.112 to 0.176 % at every crossing | ring notes |
| bias and DAC | `bias_check` | core started within 1.7 ns of release at ss with -40 C, ff with 0.665 V and 125 C and tt with the resistors and capacitors set against each other, on the trim of two binary segments | bias and DAC notes |
| divider | `divider_check` | divides to 15 GHz at every crossing against 5.5 to 7.6 GHz needed | divider notes |
| buffers, reference receiver and detector | `spd_check` | buffer edges 9.0 to 18.5 ps, reference edges 7.7 to 15.0 ps, detector window 25.3 to 25.4 ps | buffers and detector notes |
| pulse generator and injector | `inject_check` curve, ideal vsn and vsp at band 3 | misses the plan's injection targets: beta 0.19 to 0.22 at ss and -40 C and 0.47 to 0.48 at ff with 0.665 V and 125 C, tdz 16.3 to 17.1 ps, window centre -2.2 to +22.6 ps, late hold 0.34 to 0.44 %, and at the passives against the transistors early beta 0.397 and 0.384 and window centre +16.8 and +24.6 ps (listed) | pulse generator notes |

## Area

The analog blocks are not drawn on this kit. `make area` (`python3 -m nukilcm.area cells ilcm`) sums each block's device footprint from the schematic, two gate pitches across each device's fins before wells and routing, and its filter capacitors at 10 fF/um2, a density assumed for gate capacitors since the kit has no capacitor device. Area gates nothing.

| block | instances | devices (um2) | capacitors (pF) | capacitors (um2) |
|---|---|---|---|---|
| refbuf | 1 | 0.1 | 0.00 | 0 |
| bias | 1 | 182.7 | 80.00 | 8000 |
| idac | 1 | 82.0 | 16.60 | 1660 |
| ring | 1 | 30.7 | 0.00 | 0 |
| pulsegen | 1 | 43.1 | 0.02 | 2 |
| injector | 1 | 1.0 | 0.00 | 0 |
| phasebuf | 5 | 1.6 | 0.00 | 0 |
| outbuf | 2 | 0.3 | 0.00 | 0 |
| divider | 1 | 0.2 | 0.00 | 0 |
| spd | 1 | 0.2 | 0.00 | 0 |
| total | | 341.8 | 96.62 | 9662 |

The routed logic's area is in the flow bench's own reports and is not summed here.
