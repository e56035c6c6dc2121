#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  sequencer through OpenROAD, slack and route figures
# ---------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
project_dir=$(dirname "$flow_dir")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

work_dir=${SIGNOFF_DIR:-$project_dir/build}/flow
mkdir -p "$work_dir"
work_dir=$(cd "$work_dir" && pwd)
results_dir=$work_dir/results/ihp-sg13g2/sequencer/base
route_metrics=$work_dir/logs/ihp-sg13g2/sequencer/base/5_2_route.json
report_dir=$work_dir/report
cell_libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ---------------------------------------------------------------------------
# Flow to routing
# ---------------------------------------------------------------------------

# Every run starts from synthesis, so no stale result can be reported.
rm -rf "$work_dir"/{logs,objects,reports,results} "$report_dir"
mkdir -p "$report_dir"

make -C "$work_dir" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" NUM_CORES=2 \
  route > "$work_dir/flow.log" 2>&1 \
  || { tail -n 30 "$work_dir/flow.log" >&2; fail "flow stopped, see $work_dir/flow.log"; }

[[ -f $results_dir/5_route.odb ]] || fail "no routed database"

# ---------------------------------------------------------------------------
# Timing, one corner a session
# ---------------------------------------------------------------------------

report_corner() {
  REPORT_CORNER=$1 REPORT_LIBS=$2 REPORT_DIR=$report_dir \
  REPORT_ODB=$results_dir/5_route.odb REPORT_SDC=$flow_dir/sequencer.sdc \
  RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    openroad -no_init -no_splash -threads 1 -exit "$flow_dir/report.tcl" \
    > "$report_dir/$1.log" 2>&1 \
    || { tail -n 20 "$report_dir/$1.log" >&2; fail "timing at the $1 corner stopped"; }
}

report_corner slow "$cell_libs/sg13g2_stdcell_slow_1p08V_125C.lib"
report_corner fast "$cell_libs/sg13g2_stdcell_fast_1p32V_m40C.lib"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

number='^-?[0-9]+(\.[0-9]+)?$'

setup_slack=$(sed -n 's/^setup_slack_ns = //p' "$report_dir/slow.log")
hold_slack=$(sed -n 's/^hold_slack_ns = //p' "$report_dir/fast.log")
[[ $setup_slack =~ $number ]] || fail "no setup slack in $report_dir/slow.log"
[[ $hold_slack =~ $number ]]  || fail "no hold slack in $report_dir/fast.log"

# The router's own count after its last pass. An empty DRC report means
# nothing by itself, so the metric must be present.
[[ -f $route_metrics ]] || fail "no routing metrics"
route_violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$route_metrics") || fail "no violation count in $route_metrics"
[[ $route_violations =~ ^[0-9]+$ ]] || fail "unreadable violation count"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $route_violations"
