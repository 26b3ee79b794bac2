#!/usr/bin/env bash
# Stock ORFS flow on the sequencer, synthesis to GDS, then the flow's KLayout DRC.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Every run starts clean, because the flow's own make does not see a change of config.mk.
rm -rf "$work"
mkdir -p "$work"

# The flow leaves scratch files in its working folder, so it runs from build/flow.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish drc
