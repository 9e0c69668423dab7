#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  Stock OpenROAD flow of the trim state machine
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the process kits}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
log=$run/flow.log
export TMPDIR=/tmp

# Called from the project's make, the flow would inherit its flags and
# jobserver, so it starts as a make of its own.
unset MAKEFLAGS MFLAGS MAKELEVEL

fail() {
  tail -n 30 "$log" >&2
  echo "flow: $1, see $log" >&2
  exit 1
}

# The flow remakes only what is older than its inputs, and its settings
# are not among them, so every run starts empty.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
cd "$run"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$run" FUMTRIM_ROOT="$root")

# RTL to GDS
"${flow[@]}" finish > "$log" 2>&1 || fail "the flow stopped"

# Figures
figures=$run/reports/sky130hd/trim_sar/base/figures.txt
"${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures >> "$log" 2>&1 \
  || fail "the figures could not be read"
[ "$(grep -cE '^(violations|setup_slack_ns|hold_slack_ns) = -?[0-9.]+$' "$figures")" -eq 3 ] \
  || fail "the figures file is incomplete"
cat "$figures"
