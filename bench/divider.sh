# DIVIDER CHAIN BEHIND VCOBUF
# tank NAME CODE VCTRL: frequency, common mode and peak amplitude of one side of the running tank.
# Sets freq, offset and amplitude.
tank() {
    local run=tank_$1 wave
    # shellcheck disable=SC2046
    simulate "$run" vco.sp tran=14e-9 vctrl="$3" cm="$cm" $(bits "$2")
    wave=$work/$run/wave.txt
    freq=$("$meas" freq "$wave" --signal 'v(outp)' --minus 'v(outn)' --from 7e-9 | value freq_hz)
    offset=$("$meas" mean "$wave" --signal 'v(outp)' --from 7e-9 --to 14e-9 | value mean_v)
    amplitude=$(calc "$("$meas" clock "$wave" --signal 'v(outp)' --level "$offset" --from 7e-9 | value swing_v)/2")
}

# SERVO RANGE
# The low run holds CORP above CORN by servo_range and the fast run below it, the two ends of the
# correction that the servo covers, so CKPRE, which is tapped ahead of it, is shown at both.
servo_range=0.25

# divide NAME CORRECTION: the divider run at freq, offset and amplitude with CORP - CORN at CORRECTION,
# and its figures
divide() {
    local run=divider_$1 wave from=4e-9 length errors=0 figures pair output
    length=$(calc "$from+3.3*32/$freq")
    simulate "$run" divider.sp tran="$length" freq="$freq" amplitude="$amplitude" offset="$offset" treset=2e-9 \
        correction="$2"
    wave=$work/$run/wave.txt

    figures=$("$meas" clock "$wave" --signal 'v(ckpre)' --level "$vmid" --from "$from" --vdd "$vdd")
    echo "$figures" | sed "s/^/$1_ckpre_/"
    echo "ckpre_swing_v = $(echo "$figures" | value rail_swing_v)"
    echo "ckpre_edge_ps = $(echo "$figures" | value edge_ps)"
    echo "ckpre_duty_pct = $(echo "$figures" | value duty_pct)"
    "$meas" clock "$wave" --signal 'v(ckp)' --level "$vmid" --from "$from" | sed "s/^/$1_ckp_/"

    # Prescaler by 4, qdiv by 2 and the whole chain by 32, each counted against the tank
    for pair in pre:4 qdiv:2 fb:32; do
        output=${pair%:*}
        [ "$output" != qdiv ] || output=i
        figures=$("$meas" divide "$wave" --clock 'v(inp)' --minus 'v(inn)' --out "v($output)" --level "$vmid" \
            --ratio "${pair#*:}" --from "$from")
        echo "$figures" | sed "s/^/$1_${pair%:*}_/"
        errors=$((errors + $(echo "$figures" | value errors)))
    done
    echo "divide_errors = $errors"

    "$meas" power "$wave" --vdd "$vdd" --from "$from" --to "$length" 'i(vdd_vcobuf)=vcobuf' \
        | sed -n "s/^vcobuf_mw/$1_vcobuf_mw/p"
}

bench_divider() {
    local freq offset amplitude
    calibrate

    # Lowest frequency of the bank
    tank low 15 "$vlow"
    echo "low_freq_ghz = $(calc "$freq/1e9")"
    echo "low_amplitude_v = $amplitude"
    divide low "$servo_range"

    # 1.1 times the highest, at the swing of the highest
    tank high 0 "$vhigh"
    echo "high_freq_ghz = $(calc "$freq/1e9")"
    echo "high_amplitude_v = $amplitude"
    freq=$(calc "1.1*$freq")
    divide fast "$(calc "-$servo_range")"
}
