#!/bin/sh
# rtl/sar_ctrl.sv through the stock ORFS flow, then each corner timed on its own.
# Work and results under build/flow; the figures go to build/flow/figures.txt and stdout.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
CORES=${FLOW_CORES:-2}

rm -rf "$WORK"
mkdir -p "$WORK"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_ROOT="$ROOT" \
    WORK_HOME="$WORK" NUM_CORES="$CORES" finish > "$WORK/flow.log" 2>&1 || {
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow: the ORFS flow failed, log in $WORK/flow.log" >&2
    exit 1
}

RESULTS=$WORK/results/ihp-sg13g2/sar_ctrl/base
REPORTS=$WORK/reports/ihp-sg13g2/sar_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/sar_ctrl/base
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ACTIVITY
"$ROOT/flow/activity.sh" "$RESULTS/6_final.v" "$WORK/activity"

# TIMING AND POWER
for corner in slow fast typ; do
    case $corner in
        slow) liberty=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ)  liberty=$LIB/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    CORNER=$corner LIBERTY=$liberty RESULTS=$RESULTS SAR_SDC=$ROOT/flow/sar_ctrl.sdc \
        VCD=$WORK/activity/sar_ctrl.vcd \
        openroad -no_init -exit -threads 1 "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.log" 2>&1 || {
        tail -n 20 "$WORK/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

# FIGURES
python3 "$ROOT/flow/figures.py" --slow "$WORK/sta_slow.log" --fast "$WORK/sta_fast.log" \
    --typ "$WORK/sta_typ.log" --route-log "$LOGS/5_2_route.log" --drc "$REPORTS/5_route_drc.rpt" \
    > "$WORK/figures.txt"
cat "$WORK/figures.txt"
