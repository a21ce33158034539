#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)"
# OpenROAD-flow-scripts, where the machine installs it unless FLOW_HOME says otherwise
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts Makefile in $FLOW_HOME" >&2; exit 1; }

# FLOW
# The flow's own lvs target fails as installed on this machine, so it is not run.
# make runs in the work folder because extraction writes its scratch files into the current folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/oro_sar/base"
reports="$work/reports/ihp-sg13g2/oro_sar/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# SIGN-OFF FIGURES
# One corner loaded at a time, each with the derate from the SDC.
platform="$FLOW_HOME/platforms/ihp-sg13g2"
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    CORNER=$corner LIBERTY="$liberty" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
    SDC="$root/flow/oro_sar.sdc" DRC_REPORT="$reports/5_route_drc.rpt" \
        openroad -exit -no_init "$root/flow/figures.tcl" > "$work/figures_$corner.log" 2>&1 \
        || { cat "$work/figures_$corner.log"; echo "figures failed at $corner" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$work/figures_slow.log" "$work/figures_fast.log"
