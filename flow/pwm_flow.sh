#!/usr/bin/env bash
# pwm_gen through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=$(realpath -m "${SIGNOFF_DIR:-build/pwm_flow}")
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/pwm_gen/base
reports=$orfs/reports/ihp-sg13g2/pwm_gen/base
logs=$orfs/logs/ihp-sg13g2/pwm_gen/base
source flow/processor_time.sh
processor_time_on_exit pwm_flow

fail() {
    echo "pwm_flow: $*" >&2
    exit 1
}

# Start from an empty work area
rm -rf "$orfs"
mkdir -p "$orfs"

# Synthesise, place and route on one core
echo "pwm_flow: synthesis to routing, printout in $orfs/flow.log"
if ! timeout 1200 make -C "$flow_home" DESIGN_CONFIG="$root/flow/pwm_gen/config.mk" \
        WORK_HOME="$orfs" NUM_CORES=1 finish > "$orfs/flow.log" 2>&1; then
    tail -n 30 "$orfs/flow.log" >&2
    fail "the flow failed"
fi
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" \
        "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "the flow left no $file"
done
tac "$orfs/flow.log" | sed '/^Log /q' | tac | grep -v '^make' || true

# Time the routed netlist at each corner with a 5 % derate
# The kit's flow has one extraction model, so both corners read the same nominal SPEF.
slack() {
    local corner=$1 liberty=$2 log=$work/timing_$1.log
    PWM_LIBERTY=$liberty PWM_NETLIST=$results/6_final.v PWM_SPEF=$results/6_final.spef \
        PWM_SDC=$root/flow/pwm_gen/constraint.sdc \
        timeout 300 sta -no_init -no_splash -exit flow/pwm_gen/timing.tcl > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "sta failed at the $corner corner"; }
    grep -q '^Error' "$log" && { grep '^Error' "$log" >&2; fail "sta reported an error at the $corner corner"; }
    setup=$(awk '$1 == "pwm_timing" && $2 == "setup" { print $3 }' "$log")
    hold=$(awk '$1 == "pwm_timing" && $2 == "hold" { print $3 }' "$log")
    [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no slack in $log"
    echo "pwm_flow: $corner corner, worst setup slack $setup ns, worst hold slack $hold ns"
    slacks="$slacks $setup $hold"
}
slacks=""
slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# Count what detailed routing left
drc_report=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
drc=$(( drc_report > drc_metric ? drc_report : drc_metric ))
PWM_ODB=$results/6_final.odb timeout 300 openroad -no_init -no_splash -exit flow/pwm_gen/route_check.tcl \
    > "$work/route_check.log" 2>&1 || { tail -n 20 "$work/route_check.log" >&2; fail "the routing check failed"; }
unrouted=$(awk '$1 == "pwm_route" && $2 == "unrouted" { print $3 }' "$work/route_check.log")
antenna=$(awk '$1 == "pwm_route" && $2 == "antenna" { print $3 }' "$work/route_check.log")
[[ $unrouted =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "no routing counts in $work/route_check.log"
echo "pwm_flow: $drc DRC violations after detailed routing, $unrouted unrouted nets, $antenna antenna violations"

# Print the figures
echo "slack_ns = $(printf '%s\n' $slacks | sort -g | head -n 1)"
echo "violations = $(( drc + unrouted + antenna ))"
