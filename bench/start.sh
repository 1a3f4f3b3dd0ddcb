# CLOCK PATH FROM REST
# The calibration enables the oscillator at code 8 with VCTRL held at VDD/2, so both starts run there.
# The deck has no initial condition: the oscillator, vcobuf, qdiv and the lanes start from the
# operating point with EN low, as at power-up. EN rises at 1 ns, falls after start_span and rises
# again 20 ns later, and each span gives the lanes 20 ns after the tank reaches 90 % of its swing
# and 10 ns to be judged in. The run feeds no other, so it takes twice the default step.
start_code=8
start_on=1e-9
start_span=100e-9

bench_start() {
    local off again stop wave=$work/start/wave.txt lanes=() lane
    off=$(calc "$start_on+$start_span")
    again=$(calc "$off+20.1e-9")
    stop=$(calc "$again+$start_span")
    # shellcheck disable=SC2046
    simulate start start.sp tran="$stop" step=10p vctrl="$vmid" ton="$start_on" toff="$off" $(bits "$start_code")

    for lane in 0 1 2 3; do
        lanes+=(--lane "v(li$lane),v(lq$lane),v(lib$lane),v(lqb$lane)")
    done
    "$meas" start "$wave" --plus 'v(outp)' --minus 'v(outn)' --vdd "$vdd" "${lanes[@]}" \
        --span "$start_on:$off" --span "$again:$stop"
    # The driven phases, where a divider that starts in a state with equal outputs shows first
    "$meas" start "$wave" --plus 'v(outp)' --minus 'v(outn)' --vdd "$vdd" \
        --lane 'v(xclkgen.phase_i),v(xclkgen.phase_q),v(xclkgen.phase_ib),v(xclkgen.phase_qb)' \
        --span "$start_on:$off" --span "$again:$stop" | sed -n 's/^\(start[12]\)_\(errors\|quad_error_deg\)/phases_\1_\2/p'
    echo "code = $start_code"
    cpu_figures
}
