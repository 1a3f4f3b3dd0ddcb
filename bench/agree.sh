# PHASE STEP, MODEL AGAINST TRANSISTORS
# The whole deck in lock as in the cycles bench, with no step and with every REF edge from edge 2 on
# 100 ps later, and the loop model at the same corner from its block runs.
bench_agree() {
    local code vstart first period freq
    lock_start
    place_reference

    local step=100e-12 index=2 stop run jobs=()
    stop=$(calc "$first+10*$period+0.3e-9")
    reference "$first" "$period" 0 11 > "$work/reference_base.spice"
    reference "$first" "$period" 0 11 "$index" "$step" > "$work/reference_step.spice"
    for run in base step; do
        lock_run "$run" "$work/state.txt" "$vstart" "$stop" 1 "$work/reference_$run.spice" &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a phase step run failed"
    done

    "$meas" response --base "$work/base/wave.txt" --step "$work/step/wave.txt" --ref 'v(ref)' --vctrl 'v(vctrl)' \
        --level "$vmid" --index "$index"

    start_figures base
    echo "code = $code"
    echo "vctrl_v = $vstart"
    echo "placement_freq_hz = $freq"
    cpu_figures
}
