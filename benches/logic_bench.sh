#!/usr/bin/env bash
# usage: logic_bench.sh [FOLDER], run in $SIGNOFF_DIR under signoff
set -euo pipefail

run=${SIGNOFF_DIR:-${1:-}}
if [[ -z "$run" ]]; then
  echo "usage: $0 FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)

iverilog -g2012 -s logic_bench -o "$run/logic_bench.vvp" \
  "$root/rtl/swecyc_sequencer.sv" "$root/rtl/swecyc_calibrator.sv" "$root/benches/logic_bench.sv"
status=0
vvp -n "$run/logic_bench.vvp" "+vectors=$root/tests/cases/sequencer_vectors.txt" > "$run/logic_bench.log" || status=$?
cat "$run/logic_bench.log"
if (( status != 0 )); then
  echo "logic_bench: vvp exit status $status" >&2
  exit 1
fi

checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$run/logic_bench.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run/logic_bench.log")
if [[ ! "$checks" =~ ^[0-9]+$ || ! "$failures" =~ ^[0-9]+$ ]]; then
  echo "logic_bench: no single checks and failures line in the simulation log" >&2
  exit 1
fi
if (( checks == 0 )); then
  echo "logic_bench: no check ran" >&2
  exit 1
fi
