# PHASE STEP, MODEL AGAINST TRANSISTORS
# The loop model from block runs at the code that the bank search takes, then the whole deck in lock
# as in the cycles bench, with no step and with every REF edge from edge 1 on 100 ps later.
# shellcheck source=bench/model.sh
source "$decks/model.sh"

# REF edges of the two whole-deck runs, from edge 0
agree_edges=9

# agree_tuning: the bank search of the calibration in tuning runs, then the searched code's curve on the
# model bench's grid, from VDD/2 toward 4.0 GHz until two points lie around it, and one point past
# each of them (sets code). The step response moves VCTRL by millivolts, so the model reads only the
# segments around the lock point.
agree_tuning() {
    : > "$work/tuning_rows.txt"
    tuned() {
        if ! awk -v code="$1" -v vctrl="$2" '$1 == code && $2 == vctrl { found = 1 } END { exit !found }' "$work/tuning_rows.txt"; then
            tuning_point "$1" "$2"
            cat "$work/tuning_code$1_$2/row.txt" >> "$work/tuning_rows.txt"
        fi
        tabled "$1" "$2"
    }
    search tuned > "$work/search.txt"
    code=$(tail -n 1 "$work/search.txt")

    local grid middle index step freq below above
    mapfile -t grid < <(grid_voltages)
    for index in "${!grid[@]}"; do
        [ "${grid[$index]}" != "$vmid" ] || middle=$index
    done
    [ -n "${middle:-}" ] || fail "VDD/2 is not on the tuning grid"
    freq=$(tabled "$code" "$vmid")
    step=$(awk -v f="$freq" 'BEGIN { print (f < 4e9) ? 1 : -1 }')
    index=$middle
    while :; do
        [ $((index + step)) -ge 0 ] && [ $((index + step)) -lt ${#grid[@]} ] || break
        index=$((index + step))
        freq=$(tuned "$code" "${grid[$index]}")
        if awk -v f="$freq" -v step="$step" 'BEGIN { exit !(step > 0 ? f >= 4e9 : f <= 4e9) }'; then break; fi
    done
    below=$(( (index < index - step ? index : index - step) - 1 ))
    above=$(( (index > index - step ? index : index - step) + 1 ))
    for index in $below $above; do
        if [ "$index" -ge 0 ] && [ "$index" -lt ${#grid[@]} ]; then
            tuned "$code" "${grid[$index]}" > /dev/null
        fi
    done
    tuning_table
}

bench_agree() {
    local code vstart first period freq offset cport
    local step=100e-12 index=1 edges=$agree_edges stop run jobs=()
    local tables=$work/tables model=$root/build/sokmodel vmodel
    [ -x "$model" ] || fail "no loop model at $model; run make first"
    mkdir -p "$tables"

    # Corner tables of the searched code
    seed_vco
    calibrate
    agree_tuning
    loop_blocks "$code"

    # Transistors
    # The block runs already hold the calibration and the bank search of this deck, run for run.
    lock_start "$code" "tuning_code${code}_$vmid"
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
