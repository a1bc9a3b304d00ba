#!/bin/sh
# Controller through the stock OpenROAD flow
# Usage: flow/run_flow.sh [WORK_FOLDER]   (default build/flow)

set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# Run on one core from the work folder
# Yosys's abc can hang where TMPDIR is long, so the flow's temporary files go to /tmp.
echo "flow: sar_ctrl on sky130hd into $work"
cd "$work"
TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
