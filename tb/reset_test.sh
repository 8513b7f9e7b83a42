#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_test.vvp" -s reset_test "$root"/rtl/*.sv "$root/tb/reset_test.sv" \
  > "$work/compile.log" 2>&1 || { cat "$work/compile.log"; echo "error: reset test does not compile"; exit 1; }

vvp -n "$work/reset_test.vvp" > "$work/run.log" 2>&1 || { cat "$work/run.log"; echo "error: reset test did not run"; exit 1; }

figure=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/run.log") \
  || { cat "$work/run.log"; echo "error: reset test printed no figure"; exit 1; }
echo "$figure"
