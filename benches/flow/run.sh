#!/usr/bin/env bash
# Test register through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Check the tools
for tool in make openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Start from an empty run folder
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/benches/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=1)
results=$work/orfs/results/ihp-sg13g2/test_register/base
reports=$work/orfs/reports/ihp-sg13g2/test_register/base

# Run the flow to the final layout
echo "running the stock flow from synthesis to the final layout"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "the flow stopped; its log is $work/flow.log"
    exit 1
fi

# Fail when a result or report is missing
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || { echo "missing report: $file"; exit 1; }
done
route=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
echo "detailed routing left $route markers"

# Check the GDS with the kit's deck, main and extra rules, on one thread
# The global density rules are left out, because they hold for the chip
# after its fill, not for a block inside the macro.
echo "running the kit's DRC on the final GDS"
rm -rf "$work/drc"
if ! python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
    --run_dir="$work/drc" --no_density --mp=1 --density_thr=1 > "$work/drc.log" 2>&1; then
    tail -20 "$work/drc.log"
    echo "the DRC stopped; its log is $work/drc.log"
    exit 1
fi
layout=$(sed -n 's/^Number of DRC errors for maximum rule set: \([0-9]\+\)$/\1/p' "$work/drc.log")
[ -n "$layout" ] || { echo "no DRC count in $work/drc.log"; exit 1; }
echo "the kit's DRC deck found $layout markers"

# Time the routed design at each corner with its RC and the derate of the SDC
# The RC is scaled by 11 % from the flow's extraction rules, slow up and fast down.
declare -A slack
antenna=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.11 ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.89 ;;
    esac
    echo "timing the routed register at the $corner corner"
    log=$work/timing_$corner.log
    if ! REGISTER_CORNER=$corner REGISTER_RC_SCALE=$scale REGISTER_LIBERTY=$liberty \
        REGISTER_RESULTS=$results REGISTER_WORK=$work REGISTER_SDC=$root/benches/flow/test_register.sdc \
        RCX_RULES=$platform/rcx_patterns.rules \
        openroad -no_init -threads 1 -exit "$root/benches/flow/timing.tcl" > "$log" 2>&1; then
        tail -20 "$log"
        echo "timing stopped at the $corner corner; its log is $log"
        exit 1
    fi

    # Take the worse of setup and hold
    setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
    hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || { echo "no slack in $log"; exit 1; }
    echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
    slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
    antenna=$(sed -n 's/^antenna_violations = \([0-9]\+\)$/\1/p' "$log")
    [ -n "$antenna" ] || { echo "no antenna count in $log"; exit 1; }
done
echo "check_antennas found $antenna violations"

echo "violations = $((route + layout + antenna))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
