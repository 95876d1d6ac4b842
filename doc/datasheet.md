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

ss is 0.665 V and 125 C with the passives 10 % high, ff is 0.735 V and -40 C with the passives 10 % low. "Schematic" is the transistor schematic with every stated wire load, "model" is the phase-domain model fitted to that corner's own block runs. The figures and the runs behind them are those of the README's results table, where the run that each comes from is given in full.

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

The supply-induced figure leaves out the pattern that repeats every reference period, which is the reference spur seen in time and is judged by the spur row. With that pattern kept the locked run reads 13.4, 18.4 and 19.1 ps at tt, ss and ff, which meets the 30 ps row and misses the 15 ps stretch row at ss and ff (dj notes). Rows not met are listed with their reasons in `signoff/pending`.

## Margins at doubled wire load

`make wire2` runs the `ring`, `dj`, `spacing`, `model` and `loop` benches at tt, ss and ff with the stated wire loads and with them doubled (`signoff sim ... --at wire=1,2`), and `python3 -m nukilcm.margins` writes the table of each row's limit, figure and margin at 1x and 2x into `doc/margins.md`, which says which command made it. It has not been run yet, so no margin at 2x wire is given here, and the item stays in `signoff/pending`.

## Crossings

Each block's shortest bench ran once, outside CI, at ss with -40 C, at ff with 0.665 V and 125 C, and at tt with the passives set against the transistors (rscale 0.9 with cscale 1.1, and the reverse), in one run of each bench on the cells before the phase buffers.

| block | bench | result at the crossings | notes |
|---|---|---|---|
| ring, bias and DAC | `ring` through `signoff sim --at`, `bias_check` | range rows, at least 20 LSB of band overlap and an LSB of 0.124 to 0.173 % at every crossing, bias started within 2.2 ns of release | ring notes, bias and DAC notes |
| divider | `divider_check` | divides to 15 GHz at every crossing against 5.5 and 7.6 GHz needed | divider notes |
| buffers, reference receiver and detector | `spd_check` | buffer edges 12.6 to 15.0 ps, reference edges 10.4 to 11.6 ps, detector window 25.3 to 25.4 ps | buffers and detector notes |
| pulse generator and injector | `inject_check` curve, ideal vsn and vsp at band 3 | misses the plan's injection targets: beta 0.19 to 0.22 at ss and -40 C and 0.47 to 0.48 at ff with 0.665 V and 125 C, tdz 16.3 to 17.1 ps, window centre -2.2 to +22.6 ps, late hold 0.34 to 0.44 % (listed) | pulse generator notes |

## Area

The analog blocks are not drawn on this kit. `make area` (`python3 -m nukilcm.area cells ilcm`) sums each block's device footprint from the schematic, two gate pitches across each device's fins before wells and routing, and its filter capacitors at 10 fF/um2, a density assumed for gate capacitors since the kit has no capacitor device. Area gates nothing.

| block | instances | devices (um2) | capacitors (pF) | capacitors (um2) |
|---|---|---|---|---|
| refbuf | 1 | 0.1 | 0.00 | 0 |
| bias | 1 | 182.7 | 80.00 | 8000 |
| idac | 1 | 79.4 | 16.60 | 1660 |
| ring | 1 | 30.7 | 0.00 | 0 |
| pulsegen | 1 | 43.1 | 0.02 | 2 |
| injector | 1 | 1.0 | 0.00 | 0 |
| phasebuf | 5 | 1.0 | 0.00 | 0 |
| outbuf | 2 | 0.3 | 0.00 | 0 |
| divider | 1 | 0.2 | 0.00 | 0 |
| spd | 1 | 0.2 | 0.00 | 0 |
| total | | 338.7 | 96.62 | 9662 |

The routed logic's area is in the flow bench's own reports and is not summed here.
