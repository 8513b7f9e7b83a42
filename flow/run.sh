#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work" && work=$(cd "$work" && pwd)
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?the OpenROAD flow scripts are not installed}"

# COPY
# The flow reads a copy, so that an edit made during a run cannot reach part of it.
rm -rf "$work/source" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work/source/rtl"
cp "$root"/rtl/*.sv "$work/source/rtl/"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/corners.tcl" "$work/source/"

# FLOW
# Idle OpenMP threads sleep rather than spin. With other jobs on the cores, spinning took global placement
# from 86 to 505 s of CPU for the same layout, while detailed routing costs the same either way.
export OMP_WAIT_POLICY=PASSIVE
start=$(date +%s)
flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$work/source/config.mk" SOURCE_DIR="$work/source" \
    WORK_HOME="$work" NUM_CORES="$cores" "$@" >> "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "error: the flow stopped, see $work/flow.log"; exit 1; }
}
: > "$work/flow.log"
flow floorplan

# FLOORPLAN CHECK
# A floorplan whose worst setup slack is below minus twice the fastest period stops here, since no layout
# recovers it. The check then prints the floorplan's slack as setup_slack_ns and the script exits with 0,
# so that the sign-off grades that figure as missed. A check that cannot read its inputs is an error.
check=0
"$root/.venv/bin/python" "$root/flow/figures.py" --floorplan "$work" || check=$?
if [ "$check" -eq 3 ]; then
  echo "# flow wall time $(( $(date +%s) - start )) s to floorplan, $cores cores, run folder $work"
  exit 0
elif [ "$check" -ne 0 ]; then
  echo "error: the floorplan's timing could not be checked, see $work/reports"
  exit 1
fi

flow
echo "# flow wall time $(( $(date +%s) - start )) s, $cores cores, run folder $work"

# FIGURES
"$root/.venv/bin/python" "$root/flow/figures.py" "$work"
