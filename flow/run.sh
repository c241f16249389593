#!/usr/bin/env bash
# Stock OpenROAD flow on mdll_ctrl in BUILD, then the routed database timed at the slow and fast corners
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
build=${1:?usage: flow/run.sh BUILD}
mkdir -p "$build"
cd "$build"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk")

"${orfs[@]}" synth floorplan place cts route finish

for corner in slow fast; do
    "${orfs[@]}" run RUN_SCRIPT="$flow/time.tcl" TIMING_CORNER=$corner RUN_LOG_NAME_STEM=7_time_$corner
done
