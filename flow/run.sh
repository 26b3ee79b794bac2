#!/usr/bin/env bash
# Stock ORFS flow on a sequencer, synthesis to GDS, then the flow's KLayout DRC.
# flow/run.sh [design [work folder]], sucre_seq into build/flow by default.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-sucre_seq}
work="$root/${2:-build/flow}"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Every run starts clean, because the flow's own make does not see a change of config.mk.
rm -rf "$work"
mkdir -p "$work"

# The flow leaves scratch files in its working folder, so it runs from the work folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SUCRE_DESIGN="$design" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish drc
