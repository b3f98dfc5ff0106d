#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
for tool in openroad yosys make klayout; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FLOW
rm -rf "$work"
mkdir -p "$work"
status=0
timeout 900 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" KATCGBOOST_ROOT="$root" \
    WORK_HOME="$work" finish >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the flow stopped with status $status, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
tclsh "$root/flow/figures.tcl" "$work"
