#!/usr/bin/env bash
# Every file of the run lands in build/aer, which is emptied first.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/aer
work=$out/flow
results=$work/results/sky130hd/azune_aer/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$out"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# FIXED PATHS
# The database goes last, since make takes it as the mark of a whole run.
cp "$results/1_2_yosys.v" "$out/azune_aer.synth.v"
cp "$results/6_final.v" "$out/azune_aer.v"
cp "$results/6_final.spef" "$out/azune_aer.spef"
cp "$work/reports/sky130hd/azune_aer/base/5_route_drc.rpt" "$out/route_drc.rpt"
cp "$work/logs/sky130hd/azune_aer/base/5_2_route.log" "$out/route.log"
cp "$results/6_final.odb" "$out/azune_aer.odb"
