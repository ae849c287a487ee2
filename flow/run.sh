#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
design=sky130hd/sinc3/base

for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

# a fresh run, so that make reuses nothing from an older one
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}/$design
start=$SECONDS
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
        WORK_HOME="$work" TMPDIR=/tmp > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow failed" >&2
    exit 1
fi
echo "flow time $((SECONDS - start)) s" >&2

results=$work/results/$design
reports=$work/reports/$design
route_metrics=$work/logs/$design/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
        "$reports/5_route_drc.rpt" "$route_metrics"; do
    [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

# routing markers and antenna nets after detailed route
markers=$(grep -ci "violation type" "$reports/5_route_drc.rpt" || true)
metric() {
    python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))[sys.argv[2]]))' "$route_metrics" "$1"
}
drc_errors=$(metric detailedroute__route__drc_errors)
antenna_nets=$(metric detailedroute__antenna__violating__nets)
(( drc_errors > markers )) && markers=$drc_errors
echo "violations = $((markers + antenna_nets))"

# worst slack over the slow and fast corners
setups=()
holds=()
for lib in sky130_fd_sc_hd__ss_100C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib; do
    log=$work/sta_${lib%.lib}.log
    RESULTS=$results LIBERTY=$liberty_dir/$lib openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; exit 1; }
    setup=$(awk '$1 == "setup_slack_ns" {print $2}' "$log")
    hold=$(awk '$1 == "hold_slack_ns" {print $2}' "$log")
    [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "no slack in $log" >&2; exit 1; }
    echo "$lib: setup $setup ns, hold $hold ns" >&2
    setups+=("$setup")
    holds+=("$hold")
done
echo "setup_slack_ns = $(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)"
