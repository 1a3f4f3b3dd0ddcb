# OSCILLATOR BANK AND DIVISION
bench_vco() {
    local table=$work/tuning.txt code
    calibrate
    echo "# code vctrl freq_hz" > "$table"

    # Window ends of every code
    : > "$work/tuning_rows.txt"
    # shellcheck disable=SC2046
    tuning_points $(for code in $(seq 0 15); do echo "$code:$vlow $code:$vhigh"; done)
    cat "$work/tuning_rows.txt" >> "$table"
    "$meas" tuning "$table" --vdd "$vdd"

    # Division by 32 at both ends of the bank
    # The division deck starts from the operating point of the tuning deck. Its own guess at ff
    # falls back to a transient operating point that never settles.
    cp "$work/nodeset_vco.spice" "$work/nodeset_divide.spice"
    local errors=0 run
    for run in "15 $vlow" "0 $vhigh"; do
        set -- $run
        # shellcheck disable=SC2046
        simulate "divide_code$1" divide.sp tran=38e-9 vctrl="$2" cm="$cm" treset=5e-9 $(bits "$1")
        "$meas" count "$work/divide_code$1/wave.txt" --osc 'v(outp)' --minus 'v(outn)' --fb 'v(fb)' \
            --level "$vmid" --from 12e-9 > "$work/divide_code$1/count.txt"
        if awk '$1 == "count" && $3 != 32 { bad = 1 } END { exit !bad }' "$work/divide_code$1/count.txt"; then
            errors=$((errors + 1))
        fi
        [ "$(grep -c '^count' "$work/divide_code$1/count.txt")" -ge 2 ] || fail "too few feedback cycles in divide_code$1"
    done
    echo "divide_errors = $errors"
    cpu_figures
}
