#!/bin/sh
set -e
cd "$(dirname "$0")/.."

MODELS="model/rnm/rnm_parameters.sv model/rnm/rnm_oscillator.sv model/rnm/rnm_divider.sv
        model/rnm/rnm_detector_pump.sv model/rnm/rnm_filter.sv"

# Loop unrolling is off because it copies the table look-ups into every caller, which made the bench take
# over eight minutes to compile. The C++ is built at -O0 for the same reason: the cases run in seconds.
FLAGS="--binary --timing --unroll-count 1 -CFLAGS -O0 -j 4
       --timescale 1ps/1fs --x-assign unique --x-initial unique
       -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM -Wno-BLKSEQ -Wno-SYNCASYNCNET -Wno-ZERODLY"

build() {
  top=$1
  shift
  verilator $FLAGS --top-module "$top" --Mdir "build/logic/$top" -o "../V$top" "$@" > "build/logic/$top.log" 2>&1 || {
    cat "build/logic/$top.log"
    echo "error: $top does not build" >&2
    exit 1
  }
}

# TARGETS
# Benches of several corners can start a build at once, so one build runs at a time and the others then find
# the models up to date.
mkdir -p build/logic
exec 9> build/logic/build.lock
flock 9
pids=""
for target in ${@:-models isslo}; do
  case $target in
    models) build tb_models $MODELS tb/tb_models.sv & ;;
    isslo) build tb_isslo $MODELS rtl/*.sv tb/tb_isslo.sv & ;;
    *) echo "error: unknown target $target" >&2; exit 1 ;;
  esac
  pids="$pids $!"
done
for pid in $pids; do
  wait "$pid"
done
