#!/bin/sh
# Calibration logic through the stock OpenROAD flow on sky130hd
# usage: flow/run_flow.sh WORK_DIR   (the flow's logs, objects, reports and results go there)
set -eu

work=${1:?usage: run_flow.sh WORK_DIR}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)

# One core, so that the run's minutes count against CI's budget as measured.
if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" MEKLOOP_ROOT="$root" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "stock flow failed, see $work/flow.log" >&2
    exit 1
fi

python3 "$root/flow/flow_report.py" "$work/logs/sky130hd/mekloop_cal/base"
