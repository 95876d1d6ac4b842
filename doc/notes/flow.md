# Logic flow

`tclsh bench/flow.tcl` (`make flow`, and the `flow` bench of the sign-off configuration) takes `ilcm_ctrl` from `rtl/*.sv` through the stock OpenROAD flow scripts for asap7 to a routed layout. It then times the result with OpenSTA at the slow and fast libraries, takes its power at the typical ones, and counts the router's violations. The design folder `flow/` holds the flow's `config.mk` and `constraint.sdc`. The flow runs in `build/flow/` when started by hand, and in the run folder that signoff gives otherwise. The routed `6_final.odb` and `6_final.gds` stay under `results/asap7/ilcm_ctrl/base/` there.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the flow reads the SystemVerilog with Yosys's built-in `read_slang` |
| `CORNER` | WC | synthesis maps to the slow library, and the platform's default is the fast one |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, from `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` | the flow repairs setup and hold at both ends |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 50 ps, 30 ps | the bench times with a 5 % derate that the flow does not apply |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.55 | |
| `OR_SEED` | 1 | the flow's only seed, for the detailed router |
| `NUM_CORES` | 2 | set by the script |

The script sets `TMPDIR=/tmp`, under which Yosys's abc does not hang, and empties the flow's folders before each run, so that no stage is taken from an earlier one.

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

Flow bench, routed logic, stock ORFS flow, through `signoff sim` at tt (the bench has no corners of its own), with the STATUS register reading the synchronised watchdog flag (see Failures met).

| figure | value | limit |
|---|---|---|
| `setup_slack_ns` | 0.959 (slow), 1.386 at fast | 0 or more |
| `hold_slack_ns` | 0.027 (fast), 0.058 at slow | 0 or more |
| `violations` | 0 | 0 |
| `power_mw` | 0.352 | 0.5 or less |
| `unclocked_pins`, `unconstrained_endpoints`, `other_setup_warnings` | 0, 0, 0 | |

The design has 341 flip-flops and 3,941 cells of 441 um2 in a 1,310 um2 die, at 43 % utilisation. The whole bench took 6.5 minutes of wall time on 2 cores, 10.4 CPU-minutes, of which the flow took 6.3 and the three timing sessions about 10 seconds. A direct run of `tclsh bench/flow.tcl` gave the same figures.

Before the logic's fix the first run read a setup slack of -0.0126 ns at slow and a power of 0.4325 mW. The miss was on two paths from `fcount.watchdog` in the `div` domain to `regs.reg_rdata[0]` and `reg_rdata[1]`, since the STATUS register read `lock` and `lol`, which the watchdog flag gates at once with no synchroniser. Timed at the clocks' 200 ps alignment the paths missed by 12.6 ps and 4.9 ps at slow.

## Not run

The flow's `make lvs` fails as installed and is not run, and the bench says so in its output. No DRC deck beyond the router's own checks was run on the GDS, and no gate-level simulation of the routed netlist.

## Planted fault

`tests/faults/sdc_port.patch` creates `clk_ref` on the `late` input. The flow then completes, and the reference domain's registers have no clock and so no checks, which leaves every worst slack positive. The bench finds 310 register clock pins without a clock and 340 endpoints without a check, and prints no setup or hold slack. Through `signoff sim` on a patched copy, the `flow_setup` and `flow_hold` rows were not measured, so `flow_hold`, which the clean design meets, fails. Power fell to 0.053 mW there, since the reference net carries no clock. The run took 7.8 minutes on 2 cores. The sign-off command's own check of the fault was not run.

## Failures met

| failure | cause | fix |
|---|---|---|
| a clock on the wrong port left every slack positive | OpenSTA times only constrained paths, and unclocked registers have none | the bench counts `check_setup`'s unclocked pins and unconstrained endpoints, and gives no slack while any remain |
| the route's DRC report was empty | the router writes markers only, none when clean | the count is checked against the route log's last `Number of violations` |
| a DRC sample route stopped with DRT-0509 | this OpenROAD refuses `detailed_route -bottom_routing_layer` | `set_routing_layers -signal M2-M7` before `detailed_route` |
| `get_nets -of_objects` on a pin with no net returned `NULL` | clock tree dummy loads drive no net | the parasitics check skips such drivers |
| setup missed by 12.6 ps at slow | the STATUS read of `lock` and `lol` crosses from `div` without a synchroniser | a 50 ps setup margin in the flow did not close it. The STATUS register now reads `lock` and `lol` gated by the flag's synchronised copy (`watchdog_synced`, the second stage of `fired_sync`), while the ports keep the flag's direct gating. The logic bench and the reset test pass on the change |
