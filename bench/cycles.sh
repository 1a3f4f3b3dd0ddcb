# REFERENCE CYCLES AND PHASE STEP ON TRANSISTORS
# shellcheck source=bench/model.sh
source "$decks/model.sh"

# Every REF edge from edge 1 on is 100 ps later. The response is read over the first nine REF edges
# of the run with no error, because the transistors' response peaks in the last of those periods.
step_size=100e-12
step_index=1
step_edges=9

# step_search: the bank search of the calibration in tuning runs (sets code)
step_search() {
    : > "$work/tuning_rows.txt"
    search tuned > "$work/search.txt"
    code=$(tail -n 1 "$work/search.txt")
}

# tuned CODE VCTRL: the frequency of a tuning run, made once
tuned() {
    if ! awk -v code="$1" -v vctrl="$2" '$1 == code && $2 == vctrl { found = 1 } END { exit !found }' "$work/tuning_rows.txt"; then
        tuning_point "$1" "$2"
        cat "$work/tuning_code$1_$2/row.txt" >> "$work/tuning_rows.txt"
    fi
    tabled "$1" "$2"
}

# step_curve: the searched code's curve on the model bench's grid, from VDD/2 toward 4.0 GHz until two
# points lie around it, and one point past each of them. The step response moves VCTRL by
# millivolts, so the model reads only the segments around the lock point.
step_curve() {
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

bench_cycles() {
    local code vstart first period freq offset cport
    local tables=$work/tables model=$root/build/sokmodel vmodel blocks
    [ -x "$model" ] || fail "no loop model at $model; run make first"
    mkdir -p "$tables"

    # PREPARATION
    # The model's curve and block runs need only the code, so they run beside the lock start. The
    # block runs read the lock point from the curve, so they follow it.
    seed_vco
    calibrate
    step_search
    ( step_curve; loop_blocks "$code" ) > "$work/loop_blocks.txt" &
    blocks=$!
    lock_start "$code" "tuning_code${code}_$vmid"
    place_reference
    pump_offset
    local ref_first
    ref_first=$(calc "$first-($offset)")

    # Ten reference cycles with no error, with a 30 ps lead and with a 30 ps lag, and nine with the step,
    # side by side. REF sits off the feedback edges by the static phase offset, so the run with no error
    # starts where the loop rests.
    local run jobs=() stop step_stop
    stop=$(calc "$first+10*$period+0.6e-9")
    step_stop=$(calc "$first+($step_edges-1)*$period+0.3e-9")
    for run in "base 0" "lead -30e-12" "lag 30e-12"; do
        set -- $run
        reference "$ref_first" "$period" "$2" 11 > "$work/reference_$1.spice"
        lock_run "$1" "$work/state.txt" "$vstart" "$stop" 1 "$work/reference_$1.spice" &
        jobs+=($!)
    done
    reference "$ref_first" "$period" 0 "$step_edges" "$step_index" "$step_size" > "$work/reference_step.spice"
    lock_run step "$work/state.txt" "$vstart" "$step_stop" 1 "$work/reference_step.spice" &
    jobs+=($!)
    wait "$blocks" || fail "the model's block runs failed (see $work/loop_blocks.txt)"
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a reference cycles run failed"
    done

    "$meas" count "$work/base/wave.txt" --osc 'v(xpll.outp)' --minus 'v(xpll.outn)' --fb 'v(xpll.fb)' --level "$vmid" --from "$treset"
    "$meas" cycles --base "$work/base/wave.txt" --lead "$work/lead/wave.txt" --lag "$work/lag/wave.txt" \
        --ref 'v(ref)' --fb 'v(xpll.fb)' --vctrl 'v(vctrl)' --level "$vmid" --from "$treset"

    # PHASE STEP, MODEL AGAINST TRANSISTORS
    # The model at the same code, in lock on its own tuning curve. Its REF edge k lies at k periods.
    awk -v code="$code" '!/^#/ && $1 == code { print $2, $3 }' "$tables/tuning.txt" > "$work/model_curve.txt"
    vmodel=$("$meas" solve "$work/model_curve.txt" --target 4e9 | value vctrl_v)
    "$model" step --corner "$tables" --code "$code" --vstart "$vmodel" --step-s "$step_size" \
        --at-s "$(calc "($step_index-0.5)/125e6")" --length-s "$(calc "$step_edges/125e6")" > "$work/model_step.txt" \
        || fail "the loop model gave no step response"
    "$meas" response --base "$work/base/wave.txt" --step "$work/step/wave.txt" --ref 'v(ref)' --vctrl 'v(vctrl)' \
        --level "$vmid" --index "$step_index" --edges "$step_edges" --model "$work/model_step.txt"

    # Supply power over the last eight reference cycles of the run with no error
    local last
    last=$(calc "$first+10*$period")
    "$meas" power "$work/base/wave.txt" --vdd "$vdd" --from "$(calc "$last-8*$period")" --to "$last" \
        'i(vdd_bias)=bias' 'i(vdd_pfd)=pfd' 'i(vdd_cp)=cp' 'i(vdd_vco)=vco' 'i(vdd_vcobuf)=vcobuf' \
        'i(vdd_pre)=prescaler' 'i(vdd_cnt)=counters' 'i(vdd_ref)=refdiv' 'i(vdd_qdiv)=qdiv' \
        'i(vdd_lane)=lanes' 'i(vdd_mon)=monitor' 'i(vdd_servo)=servo'

    start_figures base
    echo "code = $code"
    echo "vctrl_v = $vstart"
    echo "model_vctrl_v = $vmodel"
    echo "placement_freq_hz = $freq"
    echo "pump_offset_ps = $(calc "$offset*1e12")"
    cpu_figures
}
