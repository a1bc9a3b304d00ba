#!/bin/sh
# Controller through the stock OpenROAD flow
# Usage: [NUM_CORES=N] flow/run_flow.sh [WORK_FOLDER]   (default build/flow, one core)

set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# Run from the work folder, on one core unless NUM_CORES says otherwise
# Yosys's abc can hang where TMPDIR is long, so the flow's temporary files go to /tmp.
cores=${NUM_CORES:-1}
echo "flow: sar_ctrl on sky130hd into $work on $cores cores"
cd "$work"
TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
