#!/usr/bin/env bash
# Takes the sequencer through OpenROAD-flow-scripts on sky130hd in build/flow.
set -euo pipefail

root=$(pwd)
work=build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

test -r "$flow_home/Makefile" || { echo "flow: no OpenROAD-flow-scripts at $flow_home" >&2; exit 1; }
test -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "flow: no sky130hd Liberty under PDK_ROOT" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
SAPTCA_ROOT="$root" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; echo "flow: the flow failed, see $work/flow.log" >&2; exit 1; }

python3 tools/flow_figures.py "$work"
