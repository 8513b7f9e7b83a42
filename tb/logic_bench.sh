#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$root"

# BUILD
# Verilator recompiles only what changed, so an up-to-date bench builds in seconds.
tb/build.sh models isslo || { echo "error: the logic bench does not build"; exit 1; }

# MODEL CHECKS
build/logic/Vtb_models +params="$root/tests/cases/params_tt.txt" > "$work/models.log" 2>&1 \
  || { cat "$work/models.log"; echo "error: the model checks did not run"; exit 1; }
model_failures=$(sed -n 's/^model_failures = \([0-9][0-9]*\)$/\1/p' "$work/models.log")
[ -n "$model_failures" ] || { cat "$work/models.log"; echo "error: the model checks printed no result"; exit 1; }
grep '^model check' "$work/models.log" | sed 's/: / /'

# CASES
# Every case runs on the tables fitted at tt and at ss_hot, the two side by side. The low-supply figure is
# the smaller of the two.
declare -A runs
for corner in tt ss_hot; do
  build/logic/Vtb_isslo +params="$root/tests/cases/params_$corner.txt" +case=all > "$work/cases_$corner.log" 2>&1 &
  runs[$corner]=$!
done
failures=0
low_supply=1
for corner in tt ss_hot; do
  log=$work/cases_$corner.log
  wait "${runs[$corner]}" || { cat "$log"; echo "error: the logic cases did not run on the $corner table"; exit 1; }
  table_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  table_low_supply=$(sed -n 's/^low_supply_fail_bit = \([01]\)$/\1/p' "$log")
  [ -n "$table_failures" ] && [ -n "$table_low_supply" ] \
    || { cat "$log"; echo "error: the logic cases printed no figures on the $corner table"; exit 1; }
  grep -E '^(case [a-z0-9_]+: |assertion |listed miss )' "$log" | sed "s/^/$corner /"
  failures=$((failures + table_failures))
  [ "$table_low_supply" = 1 ] || low_supply=0
done

# RESET TEST
reset=$(SIGNOFF_DIR="$work/reset" bash tb/reset_test.sh) \
  || { echo "$reset"; echo "error: the reset test did not run"; exit 1; }

echo "failures = $((failures + model_failures))"
echo "low_supply_fail_bit = $low_supply"
echo "$reset"
