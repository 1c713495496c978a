#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
results=$work/results/sky130hd/adsm_digital/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# signoff sets OMP_NUM_THREADS=1 for its simulations, and nproc follows it, so the count comes
# from the machine. at most four cores, the rest is left to the benches that run beside the flow.
cores=$(nproc --all)
(( cores > 4 )) && cores=4
export OMP_NUM_THREADS=$cores

rm -rf "$work"
mkdir -p "$work"

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $((SECONDS - start)) s on $cores cores"

# each corner alone, on the routed and extracted design
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/slack_$corner.log
    CORNER=$corner LIBERTY=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log"; echo "timing at the $corner corner failed" >&2; exit 1; }
    for check in setup hold; do
        grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log" \
            || { echo "no $check slack at the $corner corner in $log" >&2; exit 1; }
    done
done

# the router's count after its last iteration
metrics=$work/logs/sky130hd/adsm_digital/base/5_2_route.json
"${PYTHON_EXE:-python3}" -c 'import json, sys; print("route_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics"

# standard cells other than fill and taps
awk '/^Cell type report/ { table = 1; next }
     table && /^ *Total/ { print "cells =", cells; found = 1; exit }
     table && !/Fill cell|Tap cell/ { cells += $(NF - 1) }
     END { exit !found }' "$work/logs/sky130hd/adsm_digital/base/6_report.log"
