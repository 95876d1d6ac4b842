# Start-up and lock logic

The logic is synthesisable SystemVerilog under `rtl/`, with `ilcm_ctrl` as its top. Every register runs on `clk_ref` except the frequency counter and the reference watchdog, which run on `div`. It follows the start-up sequence, lock rules and register map of the architecture's "Start-up sequence", "Injection and tracking" and "Registers" sections.

| module | function |
|---|---|
| `ilcm_ctrl` | top: thermometer decode of the band, watchdog gating of `lock` and `lol` |
| `ilcm_seq` | BIAS, RANGE, BAND, CODE, INJECT, TRACK, the hop and the hold, with a shared multiply and divide |
| `ilcm_fcount` | 12-bit counter of divider edges, its enable synchroniser and the reference watchdog |
| `ilcm_ftl` | tracking filter, window 32, threshold 24 |
| `ilcm_lockdet` | TRACK window judgement, `lock` and `lol` |
| `ilcm_regs` | register port and the restart pulse |

## Ports

| port | direction | function |
|---|---|---|
| `clk_ref` | in | 250 MHz reference |
| `div` | in | divider output, counted on its rising edge |
| `rst_n` | in | asynchronous reset, active low |
| `early`, `late` | in | sampling detector outputs |
| `reg_we`, `reg_addr[2:0]`, `reg_wdata[7:0]` | in | register write port on `clk_ref` |
| `reg_rdata[7:0]` | out | register read data, one cycle after the address |
| `band1` to `band7` | out | thermometer band, line k high for band k and above |
| `range0`, `range1` | out | range trim |
| `d0` to `d5` | out | DAC code |
| `inj_en` | out | injection on |
| `r0`, `r1` | out | ratio 14, 16, 18 as 00, 01, 10 |
| `div_rst_n` | out | divider reset, low for the first 64 cycles of BIAS |
| `lock`, `lol`, `cal_fail` | out | flags |

The registers reset to ratio 16, BAND_OVR band 3 range 1 and CODE_OVR 32. A CTRL write restarts the sequencer when it sets the restart bit, changes the ratio, or clears inj_off or override. Ratio 3 leaves the ratio as it was.

## Start-up

Each count is a 256 or 1,024-cycle enable window, read 4 cycles after the enable drops, when the synchroniser in the divider domain has seen it fall. A count therefore reads the window's length in divider edges plus or minus one, and the target is the window's length at every ratio. A state begins with the reading of the previous state's last count, so that the state lengths match the plan's table.

| state | cycles | events (timer within the state) |
|---|---|---|
| BIAS | 128 | range 1, band 3, code 32, injection off, divider released at 64 |
| RANGE | 256 | count at range 1, band 3, code 32 |
| BAND | 4 x 264 | at 4 of each slot read the last count and set the next band, count from 8 to 263 |
| CODE | 2,352 | band chosen at 5, code 32 at 6, counts from 16 (256), 288 (1,024) and 1,328 (1,024), steps at 285 and 1,325 |
| INJECT | 256 | last code step at 14, injection and filter on at 16 |
| TRACK | 264 a window | count from 0 to 255, judged at 260 |

The first TRACK window is judged at cycle 4,308, so `lock` rises 17.23 us after reset at ratio 16 and 17.24 us at 14 and 18, whose register write adds its restart.

RANGE compares its count with 265, 230 and 170. The first two are the counts at range 1, band 3, code 32 that put the target midway between the coverage middles of adjacent settings, taking settings 1.15 apart, a coverage middle half a band step above band 3 code 32, and a faster ring at a higher setting. The third lies under the 181 to 206 that the same rule gives between settings 2 and 3 on the measured tuning tables of tt, ss and ff, so that 4.0 GHz stays in setting 2 at every corner, in band 4 or 5, where the injection keeps the bandwidth row (ring notes, Failures met). BAND tests band 4, then 2 or 6, then the odd band between, and band 0 in the fourth slot only when bands 4, 2 and 1 are all fast. The two bands either side of the target are then both measured, and the one whose count is nearer the target is kept. The difference of their counts is kept as the band step for hops.

Each code step is the count error over the slope found so far, rounded. The slope is a pair of a count change and a code change, so the step is a multiply and a 7-bit restoring divide that takes 9 cycles and saturates at 127 codes. It starts at 23 counts per 16 codes of a 1,024-cycle window (0.14 % an LSB) and takes the last two counts whenever the code moved 4 or more and the count moved the same way. An end stop is a last step whose unclamped code falls outside 0 to 63. CODE then runs once more in the other bracketing band, and a second end stop, or a first one with no other band, raises `cal_fail` and holds.

## Tracking, hops and lock

In TRACK an end stop is a filter step requested at code 63 or 0. The hop clears lock, raises `lol`, turns injection and the filter off, sets the adjacent band at the code moved by the band step over the slope, counts 1,024 cycles and goes through INJECT, whose first 16 cycles take the one code step. A hop whose first TRACK window, judged 518 cycles after INJECT starts, is not clean restarts at BIAS. A hop past band 0 or 7, or whose step lands outside the DAC, also restarts.

A TRACK window is clean when its count is 256 plus or minus 1, the filter took no step, injection stayed on and `early` and `late` were not both seen. A clean window sets `lock` and clears `lol`. A wrong count, or `early` and `late` both seen in two windows in a row, clear `lock`, set `lol` and restart at BIAS. A window that is neither leaves both flags as they are.

The watchdog samples a 3-bit Gray count of reference edges through two flip-flops in the divider domain. It fires after 6 more divider edges without a change, 8 divider cycles after the last reference edge, and a Gray count aliases only for a divider period of 8 reference periods. Its flag gates `lock` low and `lol` high at once. It stays set until the divider domain has seen 4 changes after the reference returns, long enough for the reference domain's synchroniser to catch it and restart the sequencer.

Setting inj_off or override moves the sequencer to HOLD with the filter off and lock cleared on the next edge. Override loads BAND_OVR and CODE_OVR and keeps injection on unless inj_off is set. Clearing either restarts.

## Phase-domain model

`model/nukilcm/phase_domain.py` steps the ring one reference period at a time. The ring's phase in cycles is kept at each reference edge, and the edge offset against the rest point is the negative wrapped phase times the ring period. The detector sees that offset before the pulse moves it, against a window of half-width `tdz` whose centre sits `window_offset` after the tap's rest edge, on a tap with a 50 % duty cycle, so a beating ring shows both signs. With injection on, the correction curve, scaled by the ring's own period, moves the phase, and the ring then advances by its frequency times 4 ns. The divider's rising edges are the crossings of its count of ring cycles, which starts at a random phase when its reset is released. The reference can stop, the ring's frequency can be scaled by any function of time or pinned, and the divider can be pinned to another ratio.

`TuningTable.plan` builds the plan's table: range settings 1.15 apart, equal band steps and a DAC linear in current. `CorrectionCurve.synthetic` is linear at slope beta up to the hold range's peak and falls to zero half a ring period out.

`python3 -m nukilcm.coldstart` verilates the whole logic with `bench/logic/harness.cpp` into `build/logic/lib/libilcm.so` on first use and steps it through ctypes around the model, at about 200,000 reference periods a second. It prints `lock_us` from reset to the lock flag and `cal_fail`. With no lock within 40 us it prints `lock_us = inf` and exits 1, and with unreadable input it exits 2.

## Bench

`tclsh bench/logic.tcl` (`make logic`) runs the Icarus reset test and every case two at a time, prints a line a case and then `failures` (cases failed) and `unknown_outputs` (output bits unknown during and after reset). A case that raises, or a missing summary, exits 1. The reset test drives every input unknown during reset, then reads every register for 400 cycles with the divider started late.

The bench reads the ring's measured tables and the injection's measured curves from `tests/cases/` as `tuning_tt.json` and `correction_tt.json` (and `_ss`, `_ff`). Where one is missing it uses a plan table or a synthetic curve, and each case line says which. The corner plan tables take the plan's spread at band 3, code 32 of 17 % either way and its LSB bounds.

| corner | band 3, code 32 at range 1 | band step | DAC span (LSB) |
|---|---|---|---|
| tt | 3.85 GHz | 7.8 % | 9.5 % (0.15 %) |
| ss | 3.20 GHz | 6.0 % | 6.9 % (0.11 %) |
| ff | 4.50 GHz | 9.5 % | 11.3 % (0.18 %) |

The synthetic curve has beta 0.35, a hold range of 0.5 %, `tdz` 15 ps and a window offset of 0.5 ps. The supply step is a frequency step of 3.0 %, from the budgeted supply sensitivity of -0.6 and 35 mV at 0.7 V.

## Results

From `tclsh bench/logic.tcl` on the plan tables and the synthetic curve, 16 s on 2 cores, before the measured tables were placed. Every case also fails on a false lock, a lock that rises while the ring is not held within the hold range or outlives two windows after it lost hold.

| case | result | figures |
|---|---|---|
| target at half and twice every frequency | pass | `cal_fail` and HOLD, no lock |
| beta 0.25, tdz 15 ps, LSB 0.15 %, 5 target positions across one LSB | pass | one code for 2,000 cycles |
| beta 0.32, tdz 14 ps, LSB 0.18 %, 8 positions | pass | one code for 2,000 cycles |
| target across a band step in 0.1 % steps, each ratio and corner table (79, 61 and 95 targets) | pass | worst code 1 LSB from the nearest, lock 17.24 us |
| table shifted in eighths of a band step, each ratio and corner | pass | lock 17.24 us, `cal_fail` low |
| 1 % step in 100 ns during TRACK, both signs | pass | `lol` after 227 cycles, relock 18.15 us after the step |
| 35 mV supply step, both signs | pass | `lol` after 227 cycles, relock 18.15 us |
| 2 % drift over 100 us, each ratio, both signs | 4 pass, 2 fail | see below |
| ratio 16 to 18 and 18 to 14 while locked | pass | lock low in 2 cycles, relock 17.24 us |
| ring held at 16 with the divider at 18 | pass | `lol` after 228 cycles |
| reference stopped for 2 us | pass | lock low and `lol` high 29.8 ns after the first missing edge, relock 17.24 us after its return |
| inj_off while locked | pass | lock low in 2 cycles, codes frozen, no restart, relock 17.24 us after clearing |
| override | pass | BAND_OVR and CODE_OVR in use, no restart, relock after clearing |
| hop landing 0.45 % off on a 0.45 % hold range | pass | relock 1,555 cycles after the hop, no restart |
| hop spoilt by a 3 % step | pass | restart 518 cycles after its INJECT, relock 19.3 us |
| drift of 8 % over 300 us through a band edge, each ratio | pass | 1 or 2 hops, locked at the end, no restart |
| CODE at an end stop, other band reachable | pass | locked in the other band at 26.7 us |
| CODE at an end stop in both bands | pass | `cal_fail` at cycle 6,173 |
| 0.35 % step on a 0.25 % hold range, count still 256 plus or minus 1 | pass | `lol` after 491 cycles from `early` and `late` |
| reset test | pass | 0 unknown output bits |

The 2 % drift fails at ratio 14 going fast and at ratio 16 going slow. Calibration leaves codes 11 and 59 there, 21 and 27 LSB from the middle, and 2 % is about 13 LSB, so the code reaches its end stop and the hop clears lock as its rule requires. The sequencer never returns to BAND. Keeping the nearer bracketing band leaves a code as close as 6 LSB to an end stop, so lock can hold through 2 % of drift only where the DAC span exceeds a band step by 4 %, about 12 % against the planned 9.5 %.

A retry of CODE adds about 2,370 cycles, so a start-up that needs it locks at about 26.7 us, past the 20 us of the specification's cold-start row.

With `tests/faults/ftl_direction.patch` applied to a copy, the bench reports 21 failures.

### Measured tables and curves

`tests/cases/` holds the tuning tables that `make logic-tables` wrote from the `ring` bench at tt, ss and ff, and the correction curves that the `model` bench wrote at each corner (its `correction/correction.json`), all on the cells as built. `signoff sim signoff/ilcm.toml logic` on them gave failures 0, two listed misses and 0 unknown outputs. Every case of the table above passed with these figures changed, except the drift through a band edge at ratio 14 (listed misses below).

| case | figures on the measured tables |
|---|---|
| target across a band step, each ratio and corner (54, 49 and 60 targets) | worst code 1 LSB from the nearest, lock 17.23 to 17.24 us |
| 1 % step in 100 ns during TRACK | `lol` after 227 cycles either way, relock 18.15 us |
| 2 % drift over 100 us, each ratio, both signs | all pass, calibration leaves codes 24, 30 and 40 |
| drift of 8 % over 300 us through a band edge, ratios 16 and 18 | one hop, locked at the end, no restart |
| CODE at an end stop, other band reachable, and in both bands | locked in band 5 at 26.70 us, and `cal_fail` at cycle 6,173 |

On these tables calibration leaves codes at least 23 LSB from an end stop, so the 2 % drift no longer reaches one. The hazard stays. Two cases keep the tt table and curve of the cells before the bias and DAC filters (`tuning_tt_earlier_cells.json`, `correction_tt_earlier_cells.json`), on which both failed. The 2 % drift at ratio 18 going slow now passes there, since RANGE_SLOW at 170 puts ratio 18 in range 2 of that table, where calibration leaves code 31, so it no longer shows the hazard. The other still fails and is a listed miss.

| listed miss | figures |
|---|---|
| 8 % drift through a band edge at ratio 14 | the hop from band 5 to 4 at code 24 finds no clean TRACK window within 512 cycles, and the sequencer restarts at BIAS and relocks. It passed on the tables of the range trim's first version, whose tt frequencies lie within 0.05 % of these |
| 8 % drift through a band edge at ratio 16, earlier cells | the hop from band 4 to 3 finds no clean TRACK window within 512 cycles, and the sequencer restarts at BIAS and relocks |

The miss on the earlier cells also failed with the synthetic curve on that table, so its cause lies in the table's band 3 around the landing code, and it is not yet found. On the tt table that the bench used before the present one, scaled by 1.005 to 1.015, the same drift hops from band 4 to 3 and passes.

With `tests/faults/ftl_direction.patch` applied to a copy, the bench on the measured tables reports 37 failures.

## Failures met

**Cases that start locked could not run under the planted fault.** On the tables of the four-setting range trim the tracking filter of `ftl_direction.patch` never lets the loop lock at ratio 16, and the cases that start from a locked loop raised an error, so the bench exited as unable to run and the fault was not caught. A loop that never locks is the product failing, so such a case now fails with the figure "no lock from cold start".

**Lock cleared a cycle late on inj_off.** The lock detector cleared `lock` only when the sequencer left TRACK, one edge after the sequencer saw the CTRL write, so `lock` fell three edges after the write. The lock detector now clears it on inj_off or override directly.

## Not run

The logic has not been through the flow, and only the tracking filter has run inside ngspice.
