# QUADRATURE AND DUTY MONITOR
# A user reads the monitor by the ideal transfer of its averages, the same at every corner:
#   quadrature (MSEL = 01)  skew of Q behind I = 180 deg x (TESTP - TESTN) / VDD
#   duty (MSEL = 10 for I, 11 for Q)  duty = 50 % + 100 % x (TESTP - TESTN) / VDD
# Each figure is held against the skew or duty of the phases at the monitor's own pins.
monitor_length=150e-9
monitor_window=10e-9

# monitor_run RUN MSEL SKEW DUTY_I DUTY_Q LENGTH
monitor_run() {
    local msel=$2
    simulate "$1" monitor.sp tran="$6" msel0="${msel:1:1}" msel1="${msel:0:1}" skew="$3" duty_i="$4" duty_q="$5"
}

# difference RUN END: TESTP - TESTN averaged over the window that ends at END
difference() {
    local wave=$work/$1/wave.txt from
    from=$(calc "$2-$monitor_window")
    calc "($("$meas" mean "$wave" --signal 'v(testp)' --from "$from" --to "$2" | value mean_v)) \
        - ($("$meas" mean "$wave" --signal 'v(testn)' --from "$from" --to "$2" | value mean_v))"
}

# phase_figures RUN: swing and duty of the four phases at the monitor pins, over the reading window
phase_figures() {
    local wave=$work/$1/wave.txt phase from
    from=$(calc "$monitor_length-$monitor_window")
    for phase in i ib q qb; do
        "$meas" clock "$wave" --signal "v($phase)" --level "$vmid" --from "$from" --to "$monitor_length" \
            | awk -v prefix="$1_$phase" '$1 == "swing_v" || $1 == "duty_pct" || $1 == "edge_ps" { print prefix "_" $0 }'
    done
}

# pin_skew RUN END: lag of Q behind I less a quarter period, at the pins
pin_skew() {
    local lag
    lag=$("$meas" lag "$work/$1/wave.txt" --first 'v(i)' --second 'v(q)' --level "$vmid" \
        --from "$(calc "$2-$monitor_window")" --to "$2" | value lag_deg)
    calc "($lag)-90"
}

largest() {
    awk '{ size = $1 < 0 ? -$1 : $1; if (NR == 1 || size > most) most = size } END { if (NR == 0) exit 1; print most }' \
        || fail "no error to take the largest of"
}

bench_monitor() {
    local skew run length reading truth errors="" settled late

    # Quadrature, Q skewed by -8 to +8 degrees. The +8 degree run goes on for half its length
    # again, so that the settling of the reading is seen.
    for skew in -8 -4 0 4 8; do
        run=quad_${skew/-/m}
        length=$monitor_length
        [ "$skew" != 8 ] || length=$(calc "1.5*$monitor_length")
        monitor_run "$run" 01 "$skew" 0.5 0.5 "$length"
        phase_figures "$run"

        truth=$(pin_skew "$run" "$monitor_length")
        reading=$(calc "180*($(difference "$run" "$monitor_length"))/$vdd")
        echo "${run}_pin_skew_deg = $truth"
        echo "${run}_reading_deg = $reading"
        echo "${run}_error_deg = $(calc "($reading)-($truth)")"
        errors+="$(calc "($reading)-($truth)")"$'\n'
        if [ "$skew" = 8 ]; then
            late=$(calc "180*($(difference "$run" "$length"))/$vdd")
            settled=$(calc "($late)-($reading)")
        fi
    done
    echo "settling_deg = $settled"
    echo "error_deg = $(printf '%s' "$errors" | largest)"

    # Duty, the same error on both phases of a pair. TESTN is then the reference.
    errors=""
    for run in "duty_i46 10 0.46 0.54" "duty_q54 11 0.46 0.54" "duty_i54 10 0.54 0.46" "duty_q46 11 0.54 0.46"; do
        set -- $run
        monitor_run "$1" "$2" 0 "$3" "$4" "$monitor_length"
        phase_figures "$1"
        truth=$("$meas" clock "$work/$1/wave.txt" --signal "v(${1:5:1})" --level "$vmid" \
            --from "$(calc "$monitor_length-$monitor_window")" --to "$monitor_length" | value duty_pct)
        reading=$(calc "50+100*($(difference "$1" "$monitor_length"))/$vdd")
        echo "$1_pin_duty_pct = $truth"
        echo "$1_reading_pct = $reading"
        echo "$1_error_pct = $(calc "($reading)-($truth)")"
        errors+="$(calc "($reading)-($truth)")"$'\n'
    done
    echo "duty_error_pct = $(printf '%s' "$errors" | largest)"

    # Supply of the monitor, on in the quadrature run with no skew and off with MSEL = 00
    "$meas" power "$work/quad_0/wave.txt" --vdd "$vdd" --from "$(calc "$monitor_length-$monitor_window")" \
        --to "$monitor_length" 'i(vdd_mon)=quadrature' | sed -n 's/^quadrature_mw/quadrature_mw/p'
    monitor_run off 00 0 0.5 0.5 20e-9
    "$meas" power "$work/off/wave.txt" --vdd "$vdd" --from 10e-9 --to 20e-9 'i(vdd_mon)=off' \
        | awk '$1 == "off_mw" { print "off_uw = " $3 * 1000 }'

    cpu_figures
}
