#!/bin/sh
# NOTAC logic through the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME, ihp-sg13g2), then
# OpenSTA on the routed design at the slow and at the fast Liberty of sg13g2_stdcell, each loaded
# alone. Everything it writes is under build/flow (a fresh run each time):
#   build/flow/{logs,reports,results}/ihp-sg13g2/notac_ctrl/base/   the flow's own outputs
#   build/flow/sta/{slow,fast}.rpt                                  the sign-off timing reports
# Usage (from anywhere): sh flow/run.sh      (NUM_CORES, default 2: the flow's threads)
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
NUM_CORES=${NUM_CORES:-2}
PLAT=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$WORK"
mkdir -p "$WORK/sta"
start=$(date +%s)

# RTL to routed design and final GDS. `make lvs` is not run: it fails as the flow is installed.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NOTAC_ROOT="$ROOT" \
  NUM_CORES="$NUM_CORES" finish > "$WORK/flow.log" 2>&1 \
  || { tail -n 40 "$WORK/flow.log"; echo "flow: the OpenROAD flow failed (build/flow/flow.log)" >&2; exit 1; }

RES=$WORK/results/ihp-sg13g2/notac_ctrl/base
for f in 6_final.v 6_final.spef 6_final.odb; do
  test -s "$RES/$f" || { echo "flow: $RES/$f is missing" >&2; exit 1; }
done

# Sign-off timing: one OpenSTA session for each corner, with only that corner's Liberty.
for corner in slow fast; do
  case $corner in
    slow) lib=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  NOTAC_CORNER=$corner NOTAC_LIB=$lib NOTAC_NETLIST=$RES/6_final.v NOTAC_SPEF=$RES/6_final.spef \
  NOTAC_SDC=$ROOT/flow/notac_ctrl.sdc NOTAC_SDC_OUT=$WORK/sta/$corner.sdc \
    sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta/$corner.rpt" 2>&1 \
    || { tail -n 20 "$WORK/sta/$corner.rpt"; echo "flow: OpenSTA failed at $corner" >&2; exit 1; }
done

echo "flow and timing: $(( $(date +%s) - start )) s" > "$WORK/run_time.txt"
cat "$WORK/run_time.txt"
