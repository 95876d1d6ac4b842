#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/tests"
mkdir -p "$out"
# the filter has no delays, so the time unit it inherits from the bench is harmless
iverilog -g2012 -Wall -Wno-timescale -o "$out/ilcm_ftl_tb.vvp" \
  "$root/tests/rtl/ilcm_ftl_tb.sv" "$root/rtl/ilcm_ftl.sv"
vvp -n "$out/ilcm_ftl_tb.vvp" | tee "$out/ilcm_ftl_tb.log"
grep -q '^ilcm_ftl_tb: [0-9]* passed, 0 failed$' "$out/ilcm_ftl_tb.log"

iverilog -g2012 -Wall -Wno-timescale -o "$out/ilcm_ctrl_reset_tb.vvp" \
  "$root/tests/rtl/ilcm_ctrl_reset_tb.sv" "$root"/rtl/*.sv
vvp -n "$out/ilcm_ctrl_reset_tb.vvp" | tee "$out/ilcm_ctrl_reset_tb.log"
grep -q '^unknown_outputs = 0$' "$out/ilcm_ctrl_reset_tb.log"
