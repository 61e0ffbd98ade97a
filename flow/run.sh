#!/bin/sh
# Usage: flow/run.sh WORK
set -eu
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
[ $# -eq 1 ] || { echo "usage: $0 WORK" >&2; exit 2; }

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# The flow's make does not track the design config or the SDC, so every run starts afresh.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        LPF_ROOT="$root" WORK_HOME="$work" finish >flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "the flow failed (see $work/flow.log)" >&2
    exit 1
fi
echo "flow: lpf_ctrl in $work, $(($(date +%s) - start)) s"
