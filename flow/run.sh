#!/bin/sh
# Sequencer through the stock OpenROAD flow on sky130hd, then its figures
set -eu

root=$(pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

# The flow runs from its work folder, so nothing is written under $FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KOLBRI_ROOT="$root" WORK_HOME="$work" \
        OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" \
        NUM_CORES=1 PYTHONDONTWRITEBYTECODE=1 finish > flow.log 2>&1; then
    tail -40 flow.log >&2
    echo "sequencer_flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

cd "$root"
PYTHONDONTWRITEBYTECODE=1 python3 -m measure.sequencer_flow "$work"
