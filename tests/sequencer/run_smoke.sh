#!/bin/sh
# ============================================================================
#  run_smoke.sh - compile and run the sequencer smoke testbench
# ============================================================================

set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/tests/sequencer"
mkdir -p "$out"

iverilog -g2012 -o "$out/tb_smoke.vvp" \
  "$root/tests/sequencer/tb_smoke.sv" "$root/tests/sequencer/kit_cells.v" \
  "$root/rtl/passim_sequencer.sv"
vvp -n "$out/tb_smoke.vvp" | tee "$out/tb_smoke.log"
grep -q ' 0 failed' "$out/tb_smoke.log"
