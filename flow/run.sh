#!/usr/bin/env bash
# usage: flow/run.sh DESIGN [RUN_FOLDER], the folder by default $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-}
config=$root/flow/$design.mk
if [[ -z "$design" || ! -s "$config" ]]; then
  echo "flow/run.sh: give a design with its flow/DESIGN.mk (swecyc_sequencer or swecyc_calibrator)" >&2
  exit 2
fi
run=${2:-${SIGNOFF_DIR:-}}
if [[ -z "$run" ]]; then
  echo "flow/run.sh: give a run folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$run"
run=$(cd "$run" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
fast=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$slow" "$fast"; do
  if [[ ! -s "$lib" ]]; then
    echo "flow/run.sh: no Liberty file $lib" >&2
    exit 1
  fi
done

# repair at both corners, on one thread so that the CPU time is the flow's own
cd "$run"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" \
    CORNERS="slow fast" SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" HOLD_SLACK_MARGIN=0.1 \
    NUM_CORES=1 finish > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $run/flow.log" >&2
  exit 1
fi

results=$run/results/sky130hd/$design/base
logs=$run/logs/sky130hd/$design/base

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  if [[ ! -s "$file" ]]; then
    echo "flow/run.sh: the flow left no $file" >&2
    exit 1
  fi
done

# violations, cells and area from the flow's own metrics
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PYTHON'
import json, sys
route, final = (json.load(open(name)) for name in sys.argv[1:])
print(f"route_violations = {int(route['detailedroute__route__drc_errors'])}")
print(f"cell_count = {int(final['finish__design__instance__count__stdcell'])}")
print(f"core_area_um2 = {float(final['finish__design__core__area']):.1f}")
PYTHON

# slacks on the routed layout, one Liberty corner a session
export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/$design.sdc
for corner in slow fast; do
  if [[ $corner == slow ]]; then export CORNER_LIBERTY=$slow; else export CORNER_LIBERTY=$fast; fi
  openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" > "$run/slack_$corner.log" 2>&1 || {
    tail -n 20 "$run/slack_$corner.log" >&2
    echo "flow/run.sh: the $corner timing session failed" >&2
    exit 1
  }
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$run/slack_$corner.log")
    if [[ ! "$slack" =~ ^-?[0-9]+\.[0-9]+$ ]]; then
      echo "flow/run.sh: no single $check slack in $run/slack_$corner.log" >&2
      exit 1
    fi
    echo "${check}_slack_${corner}_ns = $slack"
  done
done

# user plus sys seconds of this script and everything it ran
times > "$run/times.log"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow_cpu_s = %.0f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$run/times.log"
