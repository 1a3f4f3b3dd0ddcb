# PHASE STEP, MODEL AGAINST TRANSISTORS
# The loop model from the block runs of the model bench, then the whole deck in lock as in the cycles
# bench, with no step and with every REF edge from edge 1 on 100 ps later.
# shellcheck source=bench/model.sh
source "$decks/model.sh"

bench_agree() {
    local code vstart first period freq offset
    local step=100e-12 index=1 edges=9 stop run jobs=()

    # Corner tables, with the model bench's own figures kept apart
    bench_model > "$work/model_figures.txt"
    local tables=$work/tables model=$root/build/sokmodel vmodel
    [ -x "$model" ] || fail "no loop model at $model; run make first"

    # Transistors
    # The model's block runs already hold the calibration and the bank search of this deck, run for run.
    lock_start "$model_code" "tuning_code${model_code}_$vmid"
    place_reference
    pump_offset
    local ref_first
    ref_first=$(calc "$first-($offset)")
    stop=$(calc "$first+($edges-1)*$period+0.3e-9")
    reference "$ref_first" "$period" 0 "$edges" > "$work/reference_base.spice"
    reference "$ref_first" "$period" 0 "$edges" "$index" "$step" > "$work/reference_step.spice"
    for run in base step; do
        lock_run "$run" "$work/state.txt" "$vstart" "$stop" 1 "$work/reference_$run.spice" &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a phase step run failed"
    done

    # Model at the same code, in lock on its own tuning curve. Its REF edge k lies at k periods.
    awk -v code="$code" '!/^#/ && $1 == code { print $2, $3 }' "$tables/tuning.txt" > "$work/model_curve.txt"
    vmodel=$("$meas" solve "$work/model_curve.txt" --target 4e9 | value vctrl_v)
    "$model" step --corner "$tables" --code "$code" --vstart "$vmodel" --step-s "$step" \
        --at-s "$(calc "($index-0.5)/125e6")" --length-s "$(calc "$edges/125e6")" > "$work/model_step.txt" \
        || fail "the loop model gave no step response"

    "$meas" response --base "$work/base/wave.txt" --step "$work/step/wave.txt" --ref 'v(ref)' --vctrl 'v(vctrl)' \
        --level "$vmid" --index "$index" --model "$work/model_step.txt"

    start_figures base
    echo "code = $code"
    echo "vctrl_v = $vstart"
    echo "model_vctrl_v = $vmodel"
    echo "placement_freq_hz = $freq"
    echo "pump_offset_ps = $(calc "$offset*1e12")"
    cpu_figures
}
