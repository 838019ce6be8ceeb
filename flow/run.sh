#!/bin/bash
# selftest_seq through the stock flow on sky130hd, then each corner timed on its own
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"

# the platform deck asks for four threads, so a copy runs on one
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"

# the flow's lvs target fails as installed, so only finish and the klayout drc are made
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
           KLAYOUT_DRC_FILE="$work/sky130hd.lydrc")
"${flow_make[@]}" finish > "$work/flow.log" 2>&1
"${flow_make[@]}" drc >> "$work/flow.log" 2>&1

results=$work/results/sky130hd/selftest_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
    sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1
done
