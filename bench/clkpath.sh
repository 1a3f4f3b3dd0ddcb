# DRAWN CLOCK PATH
lanes=()
for lane in 0 1 2 3; do
    lanes+=(--lane "v(li$lane),v(lq$lane),v(lib$lane),v(lqb$lane)")
done
phases=(--lane 'v(xclkgen.phase_i),v(xclkgen.phase_q),v(xclkgen.phase_ib),v(xclkgen.phase_qb)')

# clock_run RUN FREQ LENGTH: the clkgen deck at one clock
clock_run() {
    mkdir -p "$work/$1"
    ln -sf "$root/spice/monitor.spice" "$work/$1/monitor.spice"
    simulate "$1" clkpath.sp tran="$3" freq="$2"
}

# QUADRATURE AT 4.0 GHZ
# Three nanoseconds let the latch and the lanes leave their start, then nine output periods are measured.
quadrature() {
    local wave=$work/quad/wave.txt from=3e-9 to=7.5e-9
    clock_run quad 4e9 "$to"
    "$meas" quad "$wave" --vdd "$vdd" --from "$from" --to "$to" "${lanes[@]}"
    "$meas" quad "$wave" --vdd "$vdd" --from "$from" --to "$to" "${phases[@]}" | sed 's/^/phase_/'
    "$meas" clock "$wave" --signal 'v(li0)' --level "$vmid" --from "$from" --to "$to" \
        | sed -n 's/^\(swing_v\|edge_ps\) /lane_\1 /p'
    "$meas" power "$wave" --vdd "$vdd" --from "$from" --to "$to" 'i(vdd_qdiv)=qdiv' 'i(vdd_lane)=lane' \
        'i(vdd_monitor)=monitor'
}

# SPEED OF QDIV
# Highest oscillator frequency of the bank at each corner (fmax_ghz of the vco bench, whole run of
# 43007a1 in /work/ci2)
declare -A bank_top_ghz=([tt]=4.450594344 [ss]=4.353034169 [ff]=4.523573538)

# divides MHZ: whether all four driven phases divide the clock by two in every period of a short run.
# The run is 1 ns to leave the start and 24 clock periods counted.
divides() {
    local run=speed_$1 freq from=1e-9 length phase errors=0
    freq=$(calc "$1*1e6")
    length=$(calc "$from+24/$freq")
    clock_run "$run" "$freq" "$length"
    for phase in i q ib qb; do
        errors=$((errors + $("$meas" divide "$work/$run/wave.txt" --clock 'v(ckp)' --minus 'v(ckn)' \
            --out "v(xclkgen.phase_$phase)" --level "$vmid" --ratio 2 --from "$from" | value errors)))
    done
    echo "$1 $errors" >> "$work/speed.txt"
    [ "$errors" -eq 0 ]
}

# The clock rises from 4.0 GHz in steps of 100 MHz until qdiv first fails, so the figure is the top of
# the range that divides from 4.0 GHz up. A qdiv that fails at 4.0 GHz is followed down instead.
speed() {
    local mhz=4000 top ratio
    [ -n "${bank_top_ghz[$SIGNOFF_CORNER]:-}" ] || fail "no bank top for corner $SIGNOFF_CORNER"
    echo "# clock_mhz errors" > "$work/speed.txt"
    if divides $mhz; then
        while [ $mhz -lt 8000 ] && divides $((mhz + 100)); do
            mhz=$((mhz + 100))
        done
    else
        while [ $mhz -gt 2000 ] && ! divides $((mhz - 100)); do
            mhz=$((mhz - 100))
        done
        mhz=$((mhz - 100))
        [ $mhz -ge 2000 ] || fail "qdiv divides at no clock from 2.0 to 4.0 GHz"
    fi
    top=${bank_top_ghz[$SIGNOFF_CORNER]}
    echo "qdiv_fmax_ghz = $(calc "$mhz/1000")"
    echo "qdiv_fmax_ratio = $(calc "$mhz/1000/(1.1*$top)")"
    echo "bank_top_ghz = $top"
    echo "speed_runs = $(($(wc -l < "$work/speed.txt") - 1))"
}

bench_clkpath() {
    quadrature
    speed
    cpu_figures
}
