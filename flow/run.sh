#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# A stale report must never stand, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# Run from the work folder so that the flow's scratch files stay out of FLOW_HOME.
start=$(date +%s)
(cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2)
echo "flow wall time: $(( $(date +%s) - start )) s"

# ROUTED NETLIST
python3 flow/routed_netlist.py build/flow --ports-like build/rtl/pitram_cal_gates.sp \
    --out build/flow/pitram_cal_routed.sp
