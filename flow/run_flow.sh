#!/usr/bin/env bash
# =====================================================================================================================
# run_flow.sh: trim register through the stock flow, then timing
# =====================================================================================================================
# Writes only under build/flow ($FLOW_HOME is read, never written). Any stop or unread report exits non-zero.

set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$ROOT/build/flow
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
CORES=${FLOW_CORES:-2}

rm -rf "$OUT"
mkdir -p "$OUT/timing"

# ---- stock flow: synthesis to detailed routing ------------------------------------------------------------------
export ELMVA_ROOT=$ROOT
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" FLOW_VARIANT=elmva \
        NUM_CORES="$CORES" route > "$OUT/flow.log" 2>&1; then
    tail -n 30 "$OUT/flow.log" >&2
    echo "flow: the stock flow stopped (build/flow/flow.log)" >&2
    exit 1
fi
RES=$OUT/results/ihp-sg13g2/elmva_trim/elmva
REP=$OUT/reports/ihp-sg13g2/elmva_trim/elmva
LOG=$OUT/logs/ihp-sg13g2/elmva_trim/elmva

# ---- extraction of the routed design ----------------------------------------------------------------------------
( cd "$OUT/timing" && ODB=$RES/5_route.odb RCX_RULES=$PLATFORM_DIR/rcx_patterns.rules \
    OUT_SPEF=$OUT/timing/elmva_trim.spef OUT_V=$OUT/timing/elmva_trim.v \
    openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/extract.tcl" > "$OUT/timing/extract.log" 2>&1 ) || {
    tail -n 20 "$OUT/timing/extract.log" >&2; echo "flow: extraction failed" >&2; exit 1; }

# ---- OpenSTA, one corner a session ------------------------------------------------------------------------------
for corner in slow fast; do
    case $corner in
        slow) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    mkdir -p "$OUT/timing/$corner"
    LIB=$lib NETLIST=$OUT/timing/elmva_trim.v SPEF=$OUT/timing/elmva_trim.spef SDC=$ROOT/flow/elmva_trim.sdc \
        CORNER_DIR=$OUT/timing/$corner sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" \
        > "$OUT/timing/$corner/sta.log" 2>&1 || {
        tail -n 20 "$OUT/timing/$corner/sta.log" >&2; echo "flow: OpenSTA failed at $corner" >&2; exit 1; }
done

# ---- figures ----------------------------------------------------------------------------------------------------
PYTHONPATH=$ROOT/python python3 -m elmva.logic_bench flow \
    --drc "$REP/5_route_drc.rpt" --route-log "$LOG/5_2_route.log" \
    --slow "$OUT/timing/slow/sta.log" --fast "$OUT/timing/fast/sta.log"
