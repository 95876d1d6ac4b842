# FTL co-simulation

The tracking filter `ilcm_ftl` runs inside ngspice through `d_cosim` with Icarus (`simulation="ivlng"`). The wrapper `ftl_cosim` gives it one input vector and one output vector, compiled to `build/rtl/ftl_cosim.vvp`. `bench/cosim/ftl_smoke.sp` is the smallest deck that uses it.

## Connection

`d_cosim` maps the first node of each bracket to the top bit of the vector, so the node lists read in the order of the wrapper's concatenations.

| bit | din | bit | dout |
|---|---|---|---|
| 11 | clk_ref | 7..2 | code[5:0] |
| 10 | rst_n | 1 | step_up |
| 9 | enable | 0 | step_down |
| 8 | early | | |
| 7 | late | | |
| 6 | load | | |
| 5..0 | code_load[5:0] | | |

The outputs are 0 in the initial solution. The reset code 32 reaches the `dac_bridge` outputs about 7 ps later. A preset other than 32 needs `load` high over a rising edge of `clk_ref`.

## Failures met

**Double clocking from the bridge's unknown band.** With `in_low=0.2` and `in_high=0.5` on the `adc_bridge` and 200 ps clock edges, the smoke deck stepped up at 98 ns instead of 162 ns and made three steps in 280 ns. The clock passed through x on each edge, and Verilog counts both 0 to x and x to 1 as rising edges, so every window lasted 16 reference cycles. Fix: `in_low` equal to `in_high`, at 0.35 V, which leaves no unknown band.

**Missing design file hangs ngspice.** Run from another directory, the relative path in `sim_args` does not resolve. vvp prints `Unable to open input file` and ngspice waits idle with no exit. Fix: a bench passes an absolute path, checks that the file exists before it starts ngspice, and runs ngspice under `timeout`.

**A second analysis loses the co-simulation.** `op` followed by `tran`, or two `tran` in one control block, print `mismatched XSPICE/co-simulator input counts: 12/0`. The second run then either hangs or holds every output at 0, since libvvp can't be started twice in one process. Fix: one transient analysis in each ngspice process. `tran ... uic` with `.ic` works.

**No reset without a low `rst_n` at time zero.** With `rst_n` tied high from the start, the code stayed unknown (0.35 V on every bit) for the whole run. Fix: hold `rst_n` low over the start of the run and release it between clock edges.

**`$isunknown` in Icarus.** Icarus 13 returns 1 from `$isunknown` of a concatenation of known variables. Fix: the test checks a wire that holds the concatenation.

**Comparison in a control block.** `let x = (v gt 0.35)` must use `gt`, because `>` is taken as an output redirect and writes a file named after the rest of the line. The smoke deck uses `gt`.

## Runs

| run | result |
|---|---|
| `tests/rtl/run.sh` | 166 checks passed, 0 failed |
| same test with the step direction reversed, with `>` for `>=` at the threshold, and with `late` winning over `early` | 21, 21 and 8 checks failed |
| `verilator --lint-only -Wall` on the filter, alone with `WINDOW=64 THRESHOLD=48`, and with the wrapper | no warnings |
| Yosys `read_slang` and `synth` of the filter | 20 flip-flops, 117 gates |
| `ftl_smoke.sp` from the repository root | code 32 until 162.0 ns, then 33, one `step_up` strobe |

The filter has not been run in a deck with transistors, nor through the ORFS flow.
