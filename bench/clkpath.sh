# DRAWN CLOCK PATH

# clock_run RUN FREQ LENGTH: the clkgen deck at one clock
clock_run() {
    mkdir -p "$work/$1"
    ln -sf "$root/spice/monitor.spice" "$work/$1/monitor.spice"
    ln -sf "$root/spice/qservo.spice" "$work/$1/qservo.spice"
    simulate "$1" clkpath.sp tran="$3" freq="$2"
}

# phase_errors RUN FROM: periods of the four driven phases that are not two clock periods long
# Each phase is counted against the clock edges that move it (CKP rising for I and IB, CKN rising for
# Q and QB). Counted against the other edges, a phase whose delay is near half a clock period drifts
# across them as it settles and shows a false error, as QB did at 4.6 GHz at tt.
phase_errors() {
    local phase figures count errors=0 clock
    for phase in i q ib qb; do
        case $phase in
            i | ib) clock=(--clock 'v(ckp)' --minus 'v(ckn)') ;;
            *) clock=(--clock 'v(ckn)' --minus 'v(ckp)') ;;
        esac
        figures=$("$meas" divide "$work/$1/wave.txt" "${clock[@]}" \
            --out "v(xclkgen.phase_$phase)" --level "$vmid" --ratio 2 --from "$2")
        count=$(value errors <<< "$figures")
        errors=$((errors + count))
    done
    echo $errors
}

# QUADRATURE AT 4.0 GHZ
# Nine output periods are measured after 8 ns. The drawn qdiv at ss has been seen to leave about 0.7
# of its phase error from one output period to the next after the start, 23 degrees at 3 ns and 3 at
# 7 ns, so the same figure from 3 ns on is printed apart as start_quad_error_deg.
quadrature() {
    local wave=$work/quad/wave.txt from=8e-9 to=12.5e-9 errors
    clock_run quad 4e9 "$to"
    errors=$(phase_errors quad 3e-9)
    echo "divide_errors = $errors"
    "$meas" quad "$wave" --vdd "$vdd" --from 3e-9 --to "$from" "${lane_outputs[@]}" \
        | sed -n 's/^quad_error_deg /start_quad_error_deg /p'
    "$meas" quad "$wave" --vdd "$vdd" --from "$from" --to "$to" "${lane_outputs[@]}"
    "$meas" quad "$wave" --vdd "$vdd" --from "$from" --to "$to" "${driven_phases[@]}" | sed 's/^/phase_/'
    "$meas" clock "$wave" --signal 'v(li0)' --level "$vmid" --from "$from" --to "$to" \
        | sed -n 's/^\(swing_v\|edge_ps\) /lane_\1 /p'
    "$meas" power "$wave" --vdd "$vdd" --from "$from" --to "$to" 'i(vdd_qdiv)=qdiv' 'i(vdd_lane)=lane' \
        'i(vdd_monitor)=monitor'
}

# BANK TOP
# Highest frequency of the bank at this corner, code 0 at the top of the control window, from the vco
# deck as the vco and divider benches run it (sets top_ghz). This configuration lists only the drawn
# cells, so the oscillator's other blocks are added from their schematics to the netlist of these runs.
bank_top() {
    local blocks=$work/tank_cells.spice block
    cat "$SIGNOFF_NETLIST" > "$blocks"
    for block in bias vco coil vcobuf prescaler; do
        cat "$root/spice/$block.spice" >> "$blocks"
    done
    SIGNOFF_NETLIST=$blocks calibrate
    top_ghz=$(calc "$(SIGNOFF_NETLIST=$blocks oscillator bank_top 0 "$vhigh")/1e9")
}

# SPEED OF QDIV
# divide_at MHZ: whether all four driven phases divide the clock by two in every period of a short run
# (sets divided to 1 or 0). Twenty clock periods are counted after 3 ns, because the drawn qdiv at ss
# still skips an edge at 1 ns on its way from the start at 4.0 GHz. It is never called as a condition,
# so that a failed run still stops the bench.
divide_at() {
    local run=speed_$1 freq from=3e-9 length errors
    freq=$(calc "$1*1e6")
    length=$(calc "$from+20/$freq")
    clock_run "$run" "$freq" "$length"
    errors=$(phase_errors "$run" "$from")
    echo "$1 $errors" >> "$work/speed.txt"
    divided=$((errors == 0))
}

# The clock is bisected on a 100 MHz grid between 4.0 GHz, which divides, and a failure taken to lie
# one step above 10 GHz. The figure is the top of the range that divides on that grid. A qdiv that
# fails at 4.0 GHz is followed down instead. At 10 GHz the search stops and prints speed_capped = 1,
# because the 30 ps source edges take half the clock period there.
# Bisection assumes one edge between the clocks that divide and those that fail. It ends only on a
# pair of runs one step apart, the top dividing and the next step failing, so the figure always lies
# on an edge seen from both sides, though a second, lower edge could go unseen.
speed() {
    local mhz=4000 high=10100 middle capped=0 divided top_ghz
    bank_top
    echo "# clock_mhz errors" > "$work/speed.txt"
    divide_at $mhz
    if [ $divided -eq 1 ]; then
        while [ $((high - mhz)) -gt 100 ]; do
            middle=$((mhz + (high - mhz) / 200 * 100))
            divide_at $middle
            if [ $divided -eq 1 ]; then
                mhz=$middle
            else
                high=$middle
            fi
        done
        [ $mhz -lt 10000 ] || capped=1
    else
        while [ $mhz -gt 2000 ]; do
            mhz=$((mhz - 100))
            divide_at $mhz
            [ $divided -eq 0 ] || break
        done
        [ $divided -eq 1 ] || fail "qdiv divides at no clock from 2.0 to 4.0 GHz"
    fi
    echo "qdiv_fmax_ghz = $(calc "$mhz/1000")"
    echo "qdiv_fmax_ratio = $(calc "$mhz/1000/(1.1*$top_ghz)")"
    echo "bank_top_ghz = $top_ghz"
    echo "speed_capped = $capped"
    echo "speed_runs = $(($(wc -l < "$work/speed.txt") - 1))"
}

bench_clkpath() {
    quadrature
    speed
    cpu_figures
}
