#!/usr/bin/env bash
# usage: logic_reset.sh [SEQUENCER [CALIBRATOR [LOGIC]]], run in $SIGNOFF_DIR or a temporary folder
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
sequencer=$(realpath -e "${1:-$root/rtl/swecyc_sequencer.sv}")
calibrator=$(realpath -e "${2:-$root/rtl/swecyc_calibrator.sv}")
logic=$(realpath -e "${3:-$root/rtl/swecyc_logic.sv}")
bench=$root/benches/logic_reset.sv

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  run=$SIGNOFF_DIR
  mkdir -p "$run"
else
  run=$(mktemp -d)
  trap 'rm -rf "$run"' EXIT
fi

iverilog -g2012 -s logic_reset -o "$run/logic_reset.vvp" "$bench" "$logic" "$sequencer" "$calibrator"
vvp -n "$run/logic_reset.vvp" > "$run/logic_reset.log"
cat "$run/logic_reset.log"

checks=$(sed -n 's/^output_checks = \([0-9][0-9]*\)$/\1/p' "$run/logic_reset.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$run/logic_reset.log")
if [[ ! "$checks" =~ ^[0-9]+$ || ! "$unknown" =~ ^[0-9]+$ ]]; then
  echo "logic_reset: no single pair of figures in the simulation log" >&2
  exit 1
fi
if (( checks == 0 )); then
  echo "logic_reset: no output was checked" >&2
  exit 1
fi
