# SETTLING RUN
# Transistor bias, pfd, cp and lpf around an oscillator and divider fitted to this corner's vco deck.
bench_settle() {
    local code curve=$work/curve.txt vctrl freq
    calibrate
    code=$(search bank_oscillator | tail -n 1)
    echo "# vctrl freq_hz" > "$curve"
    for vctrl in $vlow $(calc "$vlow+0.2") $(calc "$vlow+0.4") $vmid $(calc "$vlow+0.6") $(calc "$vlow+0.8") $vhigh; do
        # The bank search has run the searched code at VDD/2 already.
        if [ "$vctrl" = "$vmid" ]; then
            freq=$(oscillator_freq "search_code${code}_$vmid")
        else
            freq=$(oscillator "curve_code${code}_$vctrl" "$code" "$vctrl")
        fi
        echo "$vctrl $freq" >> "$curve"
    done
    sort -n -k1,1 -u -o "$curve" "$curve"

    local solved kvco
    solved=$("$meas" solve "$curve" --target 4e9)
    kvco=$(echo "$solved" | value kvco_hz_v)

    # Divider
    local divider
    divider=$(awk '!/^#/ { printf " %s %.10g", $1, $2 / 32 }' "$curve")
    write_divider() {
        awk -v pairs="$divider" 'BEGIN {
            n = split(pairs, word, " ")
            printf ".model divider_osc d_osc(cntl_array=["
            for (k = 1; k <= n; k += 2) printf " %s", word[k]
            printf " ] freq_array=["
            for (k = 2; k <= n; k += 2) printf " %s", word[k]
            printf " ] duty_cycle=0.5 init_phase={divider_phase} rise_delay=1e-12 fall_delay=1e-12)\n"
        }' > "$1/divider.spice"
    }

    # ACQUISITION
    # The divider fires 0.85 ns after the first REF edge (2.015 ns), and FB follows about 0.15 ns
    # later through the bridge ramp and the inverters. Its phase counts from the rising event at half
    # a cycle.
    # The run is the lock plus the 2 us hold window. The searched code can land up to half a bank step
    # from 4.0 GHz, and from 27.3 MHz (code 5 at ss) the loop took 2.11 us to lock, so 5 us leaves
    # about 0.9 us to spare; it ends 2 ns before a REF edge like the 4 us run before it.
    local start_freq start_phase period=8e-9 stop=5e-6
    start_freq=$(awk -v pairs="$divider" -v v="$vmid" 'BEGIN {
        n = split(pairs, word, " ")
        for (k = 1; k <= n; k += 2) if (word[k] + 0 == v + 0) print word[k + 1] }')
    [ -n "$start_freq" ] || fail "the tuning curve has no row at $vmid V"
    start_phase=$(calc "360*(0.5 - $start_freq*2.865e-9)")
    mkdir -p "$work/settle"
    write_divider "$work/settle"
    simulate settle settle.sp tran=$stop step=1n divider_phase="$start_phase" \
        vcp="$vmid" vctrl="$vmid" damping="$vmid" cport=0.47p
    local settled
    settled=$("$meas" settle "$work/settle/wave.txt" --ref 'v(ref)' --fb 'v(fb)' --level "$vmid" \
        --vctrl 'v(vctrl)' --fref 125e6 --kvco "$kvco" --window 2e-6 --band 20e-12)
    # The offset and spur of this run are kept under other names, because the fine run gives them.
    echo "$settled" | awk '$1 == "hold_error_ps" || $1 == "lock_us" { print; next } { print "hold_" $0 }'

    # STATE AT THE END
    # The run ends on a whole reference period, 2 ns before a REF edge, so the next run can start
    # there. The divider phase follows from its last rising event, which is the bridge's half-way
    # point less half the 100 ps ramp and the 1 ps event delay.
    local last events phase_now
    last=$(tail -n 1 "$work/settle/wave.txt")
    events=$("$meas" edges "$work/settle/wave.txt" --signal 'v(divided)' --level "$vmid" \
        --from "$(calc "$stop - 4*$period")" | awk '{ print $3 }' | tail -n 2)
    [ "$(echo "$events" | wc -l)" -eq 2 ] || fail "the acquisition run has no divider edges near its end"
    phase_now=$(echo "$events" | awk -v stop="$stop" '
        NR == 1 { first = $1 } NR == 2 { last = $1 }
        END {
            event = last - 50e-12 - 1e-12
            cycles = 0.5 + (stop - event) / (last - first)
            printf "%.9g", 360 * (cycles - int(cycles))
        }')

    # LOCK
    # 42 reference periods at 5 ps, measured from the third REF edge. The restart from the end state
    # moves FB by 1 to 3 ps, which settles within about 200 ns and is part of the mean.
    mkdir -p "$work/lock"
    write_divider "$work/lock"
    # shellcheck disable=SC2046
    simulate lock settle.sp tran=$(calc "42*$period") step=5p divider_phase="$phase_now" \
        $(echo "$last" | awk '{ printf "vctrl=%s vcp=%s damping=%s", $4, $6, $7 }') cport=0.47p
    "$meas" lock "$work/lock/wave.txt" --ref 'v(ref)' --fb 'v(fb)' --up 'v(up)' --upb 'v(upb)' \
        --dn 'v(dn)' --dnb 'v(dnb)' --current 'i(vpump)' --vctrl 'v(vctrl)' --level "$vmid" --from 18e-9 \
        --fref 125e6 --kvco "$kvco"
    echo "code = $code"
}
