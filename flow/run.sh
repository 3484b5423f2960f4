#!/usr/bin/env bash
# ORFS flow of mystram_ctrl
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 0 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/mystram_ctrl/base

# Start clean so that every run places and routes from scratch
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow on two cores
echo "logic_flow: ORFS on mystram_ctrl in $work"
TIMEFORMAT="logic_flow: flow took %R s of wall time, %U s user and %S s system CPU"
{ time {
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      MYSTRAM_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "logic_flow: the flow failed, see $work/flow.log" >&2
    exit 1
  fi
} ; } 2>&1

# Time the routed design at both corners
echo "logic_flow: timing the routed netlist"
RESULTS_DIR=$results PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 SDC_FILE=$root/flow/constraint.sdc \
  openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/flow_report.txt" 2>&1 || {
  tail -20 "$work/flow_report.txt"
  echo "logic_flow: the timing script failed" >&2
  exit 1
}

python3 "$root/scripts/flow_report.py" --report "$work/flow_report.txt" \
  --route-log "$work/logs/ihp-sg13g2/mystram_ctrl/base/5_2_route.log" \
  --drc "$work/reports/ihp-sg13g2/mystram_ctrl/base/5_route_drc.rpt"
