# REFERENCE CYCLES ON TRANSISTORS
bench_cycles() {
    local code vstart first period freq offset
    lock_start
    place_reference
    pump_offset
    local ref_first
    ref_first=$(calc "$first-($offset)")

    # Ten reference cycles with no error, with a 30 ps lead and with a 30 ps lag, side by side. REF sits off the
    # feedback edges by the static phase offset, so the run with no error starts where the loop rests.
    local run jobs=() stop
    stop=$(calc "$first+10*$period+0.6e-9")
    for run in "base 0" "lead -30e-12" "lag 30e-12"; do
        set -- $run
        reference "$ref_first" "$period" "$2" 11 > "$work/reference_$1.spice"
        lock_run "$1" "$work/state.txt" "$vstart" "$stop" 1 "$work/reference_$1.spice" &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a reference cycles run failed"
    done

    "$meas" count "$work/base/wave.txt" --osc 'v(xpll.outp)' --minus 'v(xpll.outn)' --fb 'v(xpll.fb)' --level "$vmid" --from "$treset"
    "$meas" cycles --base "$work/base/wave.txt" --lead "$work/lead/wave.txt" --lag "$work/lag/wave.txt" \
        --ref 'v(ref)' --fb 'v(xpll.fb)' --vctrl 'v(vctrl)' --level "$vmid" --from "$treset"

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
    echo "placement_freq_hz = $freq"
    echo "pump_offset_ps = $(calc "$offset*1e12")"
    cpu_figures
}
