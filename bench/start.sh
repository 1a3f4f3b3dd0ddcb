# CLOCK PATH FROM REST
# The calibration enables the oscillator at code 8 with VCTRL held at VDD/2, so both starts run there.
# The deck has no initial condition: the oscillator, vcobuf, qdiv and the lanes start from the
# operating point with EN low, as at power-up. EN rises at 1 ns, falls after one span and rises
# again 20 ns later, and each span gives the lanes 20 ns after the tank reaches 90 % of its swing
# and 10 ns to be judged in. The run feeds no other, so it takes twice the default step.
start_code=8
start_on=1e-9

# The servo starts from mid-scale at each EN rise, and it has settled once CORP - CORN stays within
# servo_band of its mean over the last 5 ns of the span, about 0.15 deg of I to Q.
servo_band=5e-3

# Where the tank starts too slowly for 100 ns spans (ss, 1.71 V and -40 C), the run is made once more
# with spans of 400 ns.
bench_start() {
    local span figures
    for span in 100e-9 400e-9; do
        start_run "$span"
        if figures=$(start_figures "$span"); then
            echo "$figures"
            echo "span_ns = $(calc "$span*1e9")"
            echo "code = $start_code"
            cpu_figures
            return
        fi
        echo "start: spans of $span s are too short for the tank" >&2
    done
    fail "the tank did not reach its swing within the longest spans"
}

# start_times SPAN: EN's first fall and second rise and the end of the run, for spans of SPAN
start_times() {
    local off
    off=$(calc "$start_on+$1")
    echo "$off $(calc "$off+20.1e-9") $(calc "$off+20.1e-9+$1")"
}

# start_run SPAN: the run with spans of SPAN, in start_SPANns
start_run() {
    local off again stop
    read -r off again stop <<< "$(start_times "$1")"
    # shellcheck disable=SC2046
    simulate "start_$(calc "$1*1e9")ns" start.sp tran="$stop" step=10p vctrl="$vmid" ton="$start_on" toff="$off" \
        $(bits "$start_code")
}

# start_figures SPAN: the figures of that run. It returns 1 when a window does not fit its span, and
# each step is checked, because a function called as a condition does not stop at a failure.
start_figures() {
    local off again stop wave lanes=() lane
    read -r off again stop <<< "$(start_times "$1")"
    wave=$work/start_$(calc "$1*1e9")ns/wave.txt
    for lane in 0 1 2 3; do
        lanes+=(--lane "v(li$lane),v(lq$lane),v(lib$lane),v(lqb$lane)")
    done
    "$meas" start "$wave" --plus 'v(outp)' --minus 'v(outn)' --vdd "$vdd" "${lanes[@]}" \
        --span "$start_on:$off" --span "$again:$stop" \
        --servo 'v(corp)' --servo-minus 'v(corn)' --servo-band "$servo_band" || return 1
    # The driven phases, where a divider that starts in a state with equal outputs shows first
    "$meas" start "$wave" --plus 'v(outp)' --minus 'v(outn)' --vdd "$vdd" \
        --lane 'v(xclkgen.phase_i),v(xclkgen.phase_q),v(xclkgen.phase_ib),v(xclkgen.phase_qb)' \
        --span "$start_on:$off" --span "$again:$stop" > "$wave.phases" || return 1
    sed -n 's/^\(start[12]\)_\(errors\|quad_error_deg\)/phases_\1_\2/p' "$wave.phases"
}
