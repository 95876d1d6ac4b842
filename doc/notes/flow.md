# Logic flow

`tclsh bench/flow.tcl` (`make flow`, and the `flow` bench of the sign-off configuration) takes `ilcm_ctrl` from `rtl/*.sv` through the stock OpenROAD flow scripts for asap7 to a routed layout. It then times the result with OpenSTA at the slow and fast libraries, takes its power at the typical ones, and counts the router's violations. The design folder `flow/` holds the flow's `config.mk` and `constraint.sdc`. The flow runs in `build/flow/` when started by hand, and in the run folder that signoff gives otherwise. The routed `6_final.odb` and `6_final.gds` stay under `results/asap7/ilcm_ctrl/base/` there.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the flow reads the SystemVerilog with Yosys's built-in `read_slang` |
| `CORNER` | WC | synthesis maps to the slow library, and the platform's default is the fast one |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, from `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` | the flow repairs setup and hold at both ends |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 50 ps, 30 ps | the bench times with a 5 % derate that the flow does not apply |
| `CORE_UTILIZATION` | 40 % | |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 2 sites | pin access, run once in global and once in detailed routing, took about a minute of CPU each with the cells abutting (see Cost) |
| `PLACE_DENSITY` | 0.75 | the placer counts the padding, which brings the cells' share of the core to about 65 % |
| `OR_SEED` | 1 | the flow's only seed, for the detailed router |
| `SKIP_REPORT_METRICS` | 1 | the bench reads none of the metrics reports |
| `NUM_CORES` | 1, and 2 for detailed routing | set by the script |

The script sets `TMPDIR=/tmp`, under which Yosys's abc does not hang, and empties the flow's folders before each run, so that no stage is taken from an earlier one. It runs the flow in three calls of its make file: up to global routing with one thread, detailed routing with two, and the rest with one. A second thread never saved CPU, and outside the router it saved little wall time.

## Constraints

Times are in ps, the kit's unit.

| clock | port | period | reason |
|---|---|---|---|
| `clk_ref` | `clk_ref` | 4000 ps | the 250 MHz reference |
| `div` | `div` | 1800 ps | the divider's rated top input of about 7.6 GHz over 14 (architecture, "Blocks"), rounded down |

Every data input has an input delay of 800 ps and every output an output delay of 800 ps, both against `clk_ref`. The clocks are propagated. The paths between the two clocks are cut only where the logic has a synchroniser or a rule that makes the crossing safe.

| crossing | exception | reason |
|---|---|---|
| count enable into `div` | false path to `fcount.enable_sync[0]` | first stage of a synchroniser |
| Gray count of reference edges into `div` | false path to `fcount.gray_meta` | first stage of a synchroniser |
| watchdog flag into `clk_ref` | false path to `fcount.fired_sync[0]` | first stage of a synchroniser |
| `fcount.count` into `clk_ref` | false path from the count to `clk_ref` | read four reference cycles after the divider domain has stopped |
| watchdog flag to the `lock` and `lol` ports | false path | the flag gates them at once, with no reference clock to time it |
| `rst_n` into `div` | false path | the divider is held in reset, and so quiet, while `rst_n` releases |

No other crossing is cut, so any other path between the clocks is timed at their closest alignment, 200 ps.

## Figures

The bench loads one library corner at a time into OpenSTA, with the routed database, this SDC and the flow's own OpenRCX extraction (one RC corner for all three), and fails when a loaded net has no parasitics. Timing uses `set_timing_derate -early 0.95` and `-late 1.05`.

| figure | source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of the slow and fast corners' `report_worst_slack`, with the time unit read from `report_units`. Given only when `check_setup` finds no register without a clock, no endpoint without a check and no other warning |
| `setup_slack_slow_ns` and the three like it | each corner's worst slack, under the same condition |
| `unclocked_pins`, `unconstrained_endpoints`, `other_setup_warnings` | counts of `check_setup -verbose`, the larger of the two corners |
| `violations` | markers in the detailed router's DRC report, which must equal the route log's last count. The report is empty when the route is clean |
| `power_mw` | `report_power` with the TT libraries, both clocks at 250 MHz (the divider's output at the 4.0 GHz setting), data inputs toggling 0.1 times a cycle with a duty of 0.5, and that activity propagated through the logic by OpenSTA. No simulated activity is read |

A missing or unparsed report, a warning or error in a timing session other than the kit's known STA-1212 on its libraries, or a failed flow stage makes the script exit 1. `tests/test_flow.py` holds known answers for each parser and its refusals.

## Results

Flow bench, routed logic, stock ORFS flow, through `signoff sim` at tt (the bench has no corners of its own), run `build/work/after1`, with the STATUS register reading the synchronised watchdog flag (see Failures met) and the settings above.

| figure | value | limit |
|---|---|---|
| `setup_slack_ns` | 0.9525 (slow), 1.3845 at fast | 0 or more |
| `hold_slack_ns` | 0.0279 (fast), 0.0638 at slow | 0 or more |
| `violations` | 0 | 0 |
| `power_mw` | 0.3576 | 0.5 or less |
| `unclocked_pins`, `unconstrained_endpoints`, `other_setup_warnings` | 0, 0, 0 | |
| `bench_cpu_min` | 10.13 | |

The design has 341 flip-flops and 3,937 cells of 442 um2 in a 1,307 um2 die, at 43 % utilisation. The flow took 6.6 minutes of wall time. A direct run of `tclsh bench/flow.tcl` on the same settings (`build/exp/pad2`, two threads in every stage) gave the same figures in 11.17 CPU-minutes.

With the cells abutting and two threads in every stage, run `build/work/base1` gave a setup slack of 0.959 ns (slow) and 1.386 ns (fast), a hold slack of 0.027 ns (fast) and 0.058 ns (slow), no violations and 0.352 mW, in 14.35 CPU-minutes.

Before the logic's fix the first run read a setup slack of -0.0126 ns at slow and a power of 0.4325 mW. The miss was on two paths from `fcount.watchdog` in the `div` domain to `regs.reg_rdata[0]` and `reg_rdata[1]`, since the STATUS register read `lock` and `lol`, which the watchdog flag gates at once with no synchroniser. Timed at the clocks' 200 ps alignment the paths missed by 12.6 ps and 4.9 ps at slow.

## Cost

CPU of the bench by stage, user plus system time from each stage's own log, in seconds. The four runs went through `signoff sim` into `build/work/RUN` on the shared machine while other benches ran, the faulted ones on patched copies of the project, `flowfault_base` for `fault0` and `flowfault` for `fault1`, outside the repository. Runs `base1` and `fault0` used the settings before padding, with two threads in every stage and the metrics reports, and `after1` and `fault1` the settings above.

| stage | `base1` | `after1` | `fault0` | `fault1` |
|---|---|---|---|---|
| synthesis | 19 | 18 | 19 | 15 |
| floorplan | 28 | 24 | 26 | 18 |
| placement | 60 | 39 | 60 | 32 |
| clock tree | 23 | 11 | 18 | 9 |
| global routing | 80 | 27 | 74 | 24 |
| detailed routing | 566 | 424 | 846 | 694 |
| fill, GDS and final report | 40 | 26 | 33 | 34 |
| timing sessions and the flow's make files | 45 | 39 | 40 | 40 |
| whole bench, `bench_cpu_min` | 14.35 min | 10.13 min | 18.58 min | 14.45 min |

Detailed routing takes two thirds of the bench or more. Its first two iterations rework every tile whatever the count of violations, at about 3 CPU-minutes each on this design, so that the route alone costs about 6.5 CPU-minutes at the least and the bench about 9. The clean design thus meets the allotment of 10 CPU-minutes (architecture, "Benches") with little room, and no setting tried brings the bench near 5. The iterations after those depend on the violations left, and a closing iteration over stubborn tiles costs 1.5 to 3 CPU-minutes by itself when the router takes it, as in `fault0`. The same iteration costs 10 to 20 % more when the machine is busy. With the planted fault the reference net gets no clock tree and is routed as a signal, and the second iteration took 5.3 CPU-minutes in `fault1` against 3.0 in `after1`, from 616 violations against 777.

Pin access ran once in global routing and again in detailed routing, for 63 CPU-seconds each with the cells abutting and 16 with two sites of padding. Every OpenROAD stage reads both corners' libraries first, about 4 to 5 CPU-seconds, so that the 16 stages spend over a minute before any work. The three timing sessions take about 13 CPU-seconds together.

Tried and not kept, each against `base1`. The runs under `build/exp` are direct runs of `tclsh bench/flow.tcl`, or of the router stage alone through the flow's make file.

| run | change | result |
|---|---|---|
| `build/exp/u30` | `CORE_UTILIZATION` 30 %, `PLACE_DENSITY` 0.40 | 13.93 CPU-minutes, 652 violations after the first iteration against 700, power 0.3663 mW |
| `build/exp/pad1` | one site of padding, `PLACE_DENSITY` 0.65 | 14.91 CPU-minutes, of which 2.9 in an iteration over stubborn tiles for one violation |
| `build/exp/area1` | `ABC_AREA` 1 | 3,679 cells out of synthesis against 3,327, stopped before detailed routing |
| `build/exp/drt`, not kept | the router alone under `OMP_WAIT_POLICY=passive` | first iteration 3:46 CPU against 3:18, stopped |
| `build/exp/drt2`, `t1.out` against `it0.out` | the router alone, one thread, first iteration only, on the padded database of `pad1` | 3:16 CPU against 3:06 and 3:18 in two runs with two threads, and twice the wall time, with the same 694 violations |
| `build/exp/drt2`, `m5.out` | the router alone, signal layers M2 to M5 | first iteration 3:31 CPU, the same 694 violations |

One thread in placement took 19.0 CPU-seconds against 23.3 with two, on the database of `base1`.

## Not run

The flow's `make lvs` fails as installed and is not run, and the bench says so in its output. No DRC deck beyond the router's own checks was run on the GDS, and no gate-level simulation of the routed netlist.

## Planted fault

`tests/faults/sdc_port.patch` creates `clk_ref` on the `late` input. The flow then completes, and the reference domain's registers have no clock and so no checks, which leaves every worst slack positive. The bench finds 310 register clock pins without a clock and 340 endpoints without a check, and prints no setup or hold slack. Through `signoff sim` on a patched copy, the `flow_setup` and `flow_hold` rows were not measured, so `flow_hold`, which the clean design meets, fails. Power fell to 0.0512 mW there, since the reference net carries no clock. That run, `fault1` under `flowfault/build/work`, took 14.45 CPU-minutes and 8.7 minutes of wall time in the flow. The same patch on the settings before padding, run `fault0` under `flowfault_base/build/work`, gave the same counts and 0.0506 mW in 18.58 CPU-minutes. The sign-off command's own check of the fault was not run.

## Failures met

| failure | cause | fix |
|---|---|---|
| a clock on the wrong port left every slack positive | OpenSTA times only constrained paths, and unclocked registers have none | the bench counts `check_setup`'s unclocked pins and unconstrained endpoints, and gives no slack while any remain |
| the route's DRC report was empty | the router writes markers only, none when clean | the count is checked against the route log's last `Number of violations` |
| a DRC sample route stopped with DRT-0509 | this OpenROAD refuses `detailed_route -bottom_routing_layer` | `set_routing_layers -signal M2-M7` before `detailed_route` |
| `get_nets -of_objects` on a pin with no net returned `NULL` | clock tree dummy loads drive no net | the parasitics check skips such drivers |
| setup missed by 12.6 ps at slow | the STATUS read of `lock` and `lol` crosses from `div` without a synchroniser | a 50 ps setup margin in the flow did not close it. The STATUS register now reads `lock` and `lol` gated by the flag's synchronised copy (`watchdog_synced`, the second stage of `fired_sync`), while the ports keep the flag's direct gating. The logic bench and the reset test pass on the change |
