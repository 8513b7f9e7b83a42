#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/params_tt.txt
mkdir -p "$work"
cd "$root"

# BUILD
# Verilator recompiles only what changed, so an up-to-date bench builds in seconds.
tb/build.sh models isslo || { echo "error: the logic bench does not build"; exit 1; }

# MODEL CHECKS
build/logic/Vtb_models +params="$params" > "$work/models.log" 2>&1 \
  || { cat "$work/models.log"; echo "error: the model checks did not run"; exit 1; }
model_failures=$(sed -n 's/^model_failures = \([0-9][0-9]*\)$/\1/p' "$work/models.log")
[ -n "$model_failures" ] || { cat "$work/models.log"; echo "error: the model checks printed no result"; exit 1; }
grep '^model check' "$work/models.log" | sed 's/: / /'

# CASES
build/logic/Vtb_isslo +params="$params" +case=all > "$work/cases.log" 2>&1 \
  || { cat "$work/cases.log"; echo "error: the logic cases did not run"; exit 1; }
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/cases.log")
low_supply=$(sed -n 's/^low_supply_fail_bit = \([01]\)$/\1/p' "$work/cases.log")
[ -n "$failures" ] && [ -n "$low_supply" ] \
  || { cat "$work/cases.log"; echo "error: the logic cases printed no figures"; exit 1; }
grep -E '^(case [a-z0-9_]+: |assertion |listed miss )' "$work/cases.log"

# RESET TEST
reset=$(SIGNOFF_DIR="$work/reset" bash tb/reset_test.sh) \
  || { echo "$reset"; echo "error: the reset test did not run"; exit 1; }

echo "failures = $((failures + model_failures))"
echo "low_supply_fail_bit = $low_supply"
echo "$reset"
