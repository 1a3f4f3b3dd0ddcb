# REFERENCE CYCLES ON TRANSISTORS
tune_oscillator() {
    local run=tune_code$1_$2
    # shellcheck disable=SC2046
    simulate "$run" tune.sp tran=14e-9 vctrl="$2" cm="$cm" treset=100e-9 pump=0 $(bits "$1")
    "$meas" freq "$work/$run/wave.txt" --signal 'v(xpll.outp)' --minus 'v(xpll.outn)' --from 7e-9 | value freq_hz
}

# reference SHIFT EDGES > reference.spice: REF rising on each feedback edge plus SHIFT, 30 ps edges
reference() {
    awk -v shift="$1" -v vdd="$vdd" '
        $1 == "edge" { t = $3 + shift; printf "+ %.12e 0 %.12e %.6g %.12e %.6g %.12e 0\n", t - 15e-12, t + 15e-12, vdd, t + 4e-9 - 15e-12, vdd, t + 4e-9 + 15e-12 }
        BEGIN { print "Vrefsource refsource 0 pwl(0 0" }
        END { print "+ )" }' "$2"
}

bench_cycles() {
    local code vctrl freq table=$work/lock.txt bits_now
    calibrate
    code=$(search bank_oscillator | tail -n 1)
    bits_now=$(bits "$code")

    # Control voltage for 4.0 GHz, from two tuning runs in this deck
    echo "# vctrl freq_hz" > "$table"
    for vctrl in $vmid $(calc "$vmid+0.1"); do
        freq=$(tune_oscillator "$code" "$vctrl")
        echo "$vctrl $freq" >> "$table"
    done
    vctrl=$("$meas" solve "$table" --target 4e9 | value vctrl_v)

    # Feedback edges with the pump off, then REF placed on them
    local treset=4e-9 length=96e-9
    mkdir -p "$work/pump_off"
    echo "Vrefsource refsource 0 0" > "$work/pump_off/reference.spice"
    # shellcheck disable=SC2086
    simulate pump_off cycles.sp tran=$length vstart="$vctrl" cm="$cm" treset=$treset pump=0 $bits_now
    "$meas" edges "$work/pump_off/wave.txt" --signal 'v(xpll.fb)' --level "$vmid" --from "$treset" > "$work/feedback_edges.txt"
    [ "$(grep -c '^edge' "$work/feedback_edges.txt")" -ge 11 ] || fail "fewer than 11 feedback edges with the pump off"
    head -n 11 "$work/feedback_edges.txt" > "$work/feedback_edges_used.txt"

    # The three runs are independent, so they run side by side, one thread each.
    local run jobs=()
    for run in "base 0" "lead -30e-12" "lag 30e-12"; do
        set -- $run
        mkdir -p "$work/$1"
        reference "$2" "$work/feedback_edges_used.txt" > "$work/$1/reference.spice"
        # shellcheck disable=SC2086
        simulate "$1" cycles.sp tran=$length vstart="$vctrl" cm="$cm" treset=$treset pump=1 $bits_now &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a reference cycles run failed"
    done

    "$meas" count "$work/base/wave.txt" --osc 'v(xpll.outp)' --minus 'v(xpll.outn)' --fb 'v(xpll.fb)' --level "$vmid" --from "$treset"
    "$meas" cycles --base "$work/base/wave.txt" --lead "$work/lead/wave.txt" --lag "$work/lag/wave.txt" \
        --ref 'v(ref)' --fb 'v(xpll.fb)' --vctrl 'v(vctrl)' --level "$vmid" --from "$treset"

    # Supply power over the last eight reference cycles of the run with no error
    local last from
    last=$(awk '$1 == "edge" { t = $3 } END { print t }' "$work/feedback_edges_used.txt")
    from=$(calc "$last-64e-9")
    "$meas" power "$work/base/wave.txt" --vdd "$vdd" --from "$from" --to "$last" \
        'i(vdd_bias)=bias' 'i(vdd_pfd)=pfd' 'i(vdd_cp)=cp' 'i(vdd_vco)=vco' 'i(vdd_vcobuf)=vcobuf' \
        'i(vdd_pre)=prescaler' 'i(vdd_cnt)=counters' 'i(vdd_ref)=refdiv' 'i(vdd_qdiv)=qdiv' \
        'i(vdd_drv)=drivers' 'i(vdd_lane)=lanes' 'i(vdd_mon)=monitor'
    echo "code = $code"
    echo "vctrl_v = $vctrl"
}

# TEMPERATURE AND SUPPLY DRIFT AFTER CALIBRATION
