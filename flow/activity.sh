#!/bin/sh
# The routed netlist in Icarus around the ideal arrays: a VCD of the eight static conversions.
# activity.sh NETLIST FOLDER
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NETLIST=$1
OUT=$2

mkdir -p "$OUT"
iverilog -g2012 -o "$OUT/activity" -s activity "$ROOT/flow/activity.sv" \
    "$ROOT/tests/logic/sar_afe_ideal.sv" "$NETLIST" \
    "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" 2> "$OUT/iverilog.log"
cd "$OUT"
vvp -n ./activity > activity.log
test -s sar_ctrl.vcd
