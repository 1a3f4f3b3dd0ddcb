# QUADRATURE AND DUTY OF THE LANE OUTPUTS
# The clocks come from the oscillator at the searched code through vcobuf, so the CKP duty and the
# CKP to CKN skew (and their mismatch) reach the lanes as in the chip.

quad_length=${QUAD_LENGTH:-12e-9}
quad_from=${QUAD_FROM:-6e-9}

bench_quad() {
    local code vctrl tank swing wave
    calibrate
    search bank_oscillator > "$work/quad_search.txt"
    code=$(tail -n 1 "$work/quad_search.txt")

    # Control voltage for 4.0 GHz at that code
    local side table=$work/quad_tuning.txt
    echo "# vctrl freq_hz" > "$table"
    echo "$vmid ${searched[$code]}" >> "$table"
    if awk -v f="${searched[$code]}" 'BEGIN { exit !(f - 4e9 < 3e6 && 4e9 - f < 3e6) }'; then
        vctrl=$vmid
    else
        side=$(awk -v f="${searched[$code]}" -v v="$vmid" 'BEGIN { printf "%.6g", (f < 4e9) ? v + 0.1 : v - 0.1 }')
        echo "$side $(oscillator "quad_code${code}_$side" "$code" "$side")" >> "$table"
        sort -n -k1,1 -o "$table" "$table"
        vctrl=$("$meas" solve "$table" --target 4e9 | value vctrl_v)
    fi

    # Tank state of the searched code
    tank=$("$meas" tank "$work/search_code${code}_$vmid/wave.txt" --plus 'v(outp)' --minus 'v(outn)' --from 7e-9 --to 14e-9)
    swing=$(value swing_v <<< "$tank")

    # shellcheck disable=SC2046
    simulate quad quad.sp tran="$quad_length" vctrl="$vctrl" cm="$cm" swing="$swing" $(bits "$code")
    wave=$work/quad/wave.txt
    "$meas" freq "$wave" --signal 'v(outp)' --minus 'v(outn)' --from "$quad_from" | sed 's/^/osc_/'
    "$meas" clock "$wave" --signal 'v(ckp)' --level "$vmid" --from "$quad_from" | sed 's/^/ckp_/'
    "$meas" clock "$wave" --signal 'v(ckn)' --level "$vmid" --from "$quad_from" | sed 's/^/ckn_/'
    echo "code = $code"
    echo "vctrl_v = $vctrl"
    cpu_figures
}
