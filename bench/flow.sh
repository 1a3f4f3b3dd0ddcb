# CONTROL LOGIC THROUGH THE STOCK FLOW
# The flow runs once into the run folder. The routed design is then timed at the slow and fast
# Liberty corners, each loaded in a session of its own, and its power is estimated at the typical one.
flow_dir=$root/flow

# flow_variable NAME: the flow's value of NAME for this design
flow_variable() {
    local value
    value=$(cd "$work" && make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work/flow" \
        "print-$1" | sed -n "s/^$1: *//p" | xargs)
    [ -n "$value" ] && [ -f "$value" ] || fail "the flow names no single file as $1"
    echo "$value"
}

# session NAME LIBERTY [ENV...]: one openroad session of flow/sta.tcl on the routed design
session() {
    local name=$1 liberty=$2
    shift 2
    env FLOW_RESULTS="$results" FLOW_LIBERTY="$liberty" "$@" \
        openroad -no_init -exit "$flow_dir/sta.tcl" > "$work/sta_$name.log" 2>&1 \
        || fail "the $name session failed (see $work/sta_$name.log)"
}

bench_flow() {
    local results corner setup=() hold=() figures drc report
    [ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
    command -v openroad > /dev/null || fail "openroad is not installed"

    echo "flow bench in $work/flow" >&2
    "$flow_dir/run.sh" "$work/flow" > "$work/flow.log" 2>&1 || fail "the flow failed (see $work/flow.log)"
    results=$work/flow/results/sky130hd/ctrl/base

    for corner in slow fast; do
        session "$corner" "$(flow_variable "${corner^^}_LIB_FILES")"
        setup+=("$(value setup_slack_ns < "$work/sta_$corner.log")")
        hold+=("$(value hold_slack_ns < "$work/sta_$corner.log")")
        echo "$corner: setup ${setup[-1]} ns, hold ${hold[-1]} ns" >&2
    done
    echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
    echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"

    session typical "$(flow_variable LIB_FILES)" FLOW_TYPICAL=1
    figures=$(cat "$work/sta_typical.log")

    # The router's own report must agree with the markers that it left in the design.
    drc=$(value route_drc <<< "$figures")
    report=$work/flow/reports/sky130hd/ctrl/base/5_route_drc.rpt
    [ -f "$report" ] || fail "no detailed-route report at $report"
    { [ "$drc" -eq 0 ] && [ ! -s "$report" ]; } || { [ "$drc" -gt 0 ] && [ -s "$report" ]; } \
        || fail "$drc route markers in the design disagree with $report"
    echo "route_violations = $((drc + $(value antenna_violations <<< "$figures")))"
    echo "power_mw = $(value power_mw <<< "$figures")"
    echo "cells = $(value cells <<< "$figures")"
}
