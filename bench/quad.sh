# QUADRATURE AND DUTY OF THE LANE OUTPUTS
# The clocks come from the oscillator at the searched code through vcobuf, so the CKP duty and the
# CKP to CKN skew, with their mismatch, reach the lanes as in the chip. Every run shares the oscillator,
# vcobuf, prescaler and start of quad_core.spice, started at the running state of the tank, so the
# search, the control voltage and the measured run share one circuit and one step. The vco deck is
# not used because at ff its operating point, with or without the guess run, now falls back to a
# transient operating point that does not end.

# TANK RUNS
# Short runs measure the tank from 2 ns on, after the start. They leave out the clock path, which
# costs seven eighths of a run and does not reach the tank through vcobuf: at code 6 at tt and code 9
# at ff both decks gave the same frequency within 0.2 ppm and the same swing within 5 uV.
tank_length=6e-9
tank_from=2e-9

# SERVO
# The closed run holds CORP and CORN at mid-scale while qdiv starts, releases them at servo_release,
# and the servo settles from there within the run.
servo_release=7e-9

# QUAD RUN
# vcobuf, qdiv and the lanes start from rest, so the figures are read from the time at which every
# spacing and high time of the lanes stays within settle_band degrees of the run's last period, and
# at least settled_periods output periods must follow. The spacings keep drifting by about 0.01
# degrees a nanosecond after that, with the tank's swing, so a longer run settles later.
quad_to=32e-9
settle_band=0.2
settled_periods=8

# quad_run RUN CODE VCTRL LENGTH [DECK]: the quad deck, or DECK, from the tank state in cm and swing
quad_run() {
    # shellcheck disable=SC2046
    simulate "$1" "${5:-quad.sp}" tran="$4" vctrl="$3" cm="$cm" swing="$swing" $(bits "$2")
}

# tank_state RUN: frequency, common mode and differential peak of the tank in a short run
tank_state() {
    "$meas" tank "$work/$1/wave.txt" --plus 'v(outp)' --minus 'v(outn)' --from "$tank_from" --to "$tank_length"
}

# COMMON MODE AND SWING
# Two runs at code 7 and VDD/2, each started at the state that the one before found. The second one
# is also the first step of the search.
declare -A searched
quad_calibrate() {
    local pass state
    cm=$vmid
    swing=1
    for pass in 1 2; do
        quad_run "common_mode$pass" 7 "$vmid" "$tank_length" quad_tank.sp
        state=$(tank_state "common_mode$pass")
        cm=$(value common_mode_v <<< "$state")
        swing=$(value swing_v <<< "$state")
    done
    searched=([7]=$(value freq_hz <<< "$state"))
}

bank_tank() {
    quad_run "search_code$1" "$1" "$vmid" "$tank_length" quad_tank.sp
    tank_state "search_code$1" | value freq_hz
}

# walk_search: the code whose frequency at VDD/2 is nearest 4.0 GHz, walked from code 7 one code at
# a time, which takes one to three more runs where the binary search takes six. Frequency falls as
# the code rises.
walk_search() {
    local code=7 step
    step=$(awk -v f="${searched[$code]}" 'BEGIN { print (f > 4e9) ? 1 : -1 }')
    while [ $((code + step)) -ge 0 ] && [ $((code + step)) -le 15 ]; do
        code=$((code + step))
        searched[$code]=$(bank_tank "$code")
        if awk -v f="${searched[$code]}" -v step="$step" 'BEGIN { exit !(step > 0 ? f <= 4e9 : f >= 4e9) }'; then
            awk -v a="${searched[$((code - step))]}" -v b="${searched[$code]}" -v last=$((code - step)) -v code=$code \
                'BEGIN { da = a - 4e9; db = b - 4e9; print (da * da <= db * db) ? last : code }'
            return
        fi
    done
    echo "$code"
}

# quad_vctrl CODE: the control voltage for 4.0 GHz at CODE, from its run at VDD/2 and one more run
# 0.1 V toward 4.0 GHz. VDD/2 is kept when it lies within 3 MHz of 4.0 GHz.
quad_vctrl() {
    local code=$1 freq=${searched[$1]} side table=$work/tuning.txt run
    if awk -v f="$freq" 'BEGIN { exit !(f - 4e9 < 3e6 && 4e9 - f < 3e6) }'; then
        echo "$vmid"
        return
    fi
    side=$(awk -v f="$freq" -v v="$vmid" 'BEGIN { printf "%.6g", (f < 4e9) ? v + 0.1 : v - 0.1 }')
    run=tune_code${code}_$side
    quad_run "$run" "$code" "$side" "$tank_length" quad_tank.sp
    {
        echo "# vctrl freq_hz"
        echo "$vmid $freq"
        echo "$side $(tank_state "$run" | value freq_hz)"
    } > "$table"
    sort -n -k1,1 -o "$table" "$table"
    "$meas" solve "$table" --target 4e9 | value vctrl_v
}

bench_quad() {
    local cm swing code vctrl from corp corn wave=$work/quad/wave.txt
    quad_calibrate

    # The search runs must not be in a command substitution, which would lose their frequencies.
    walk_search > "$work/search.txt"
    code=$(tail -n 1 "$work/search.txt")
    vctrl=$(quad_vctrl "$code")
    if [ "$code" != 7 ]; then
        swing=$(tank_state "search_code$code" | value swing_v)
    fi
    # shellcheck disable=SC2046
    simulate quad quad.sp tran="$quad_to" vctrl="$vctrl" cm="$cm" swing="$swing" $(bits "$code") \
        trelease="$servo_release"

    # Lane outputs
    local settling=(--from 0 --to "$quad_to" --band "$settle_band" --periods "$settled_periods")
    "$meas" quad "$wave" --vdd "$vdd" "${settling[@]}" "${lane_outputs[@]}" > "$work/lanes.txt"
    cat "$work/lanes.txt"

    # Upstream of the lanes, to place an error
    "$meas" quad "$wave" --vdd "$vdd" "${settling[@]}" "${driven_phases[@]}" > "$work/phases.txt"
    sed 's/^/phase_/' "$work/phases.txt"
    from=$(awk '$1 == "settle_ns" && $3 > latest { latest = $3 } END { printf "%.6g", latest * 1e-9 }' \
        "$work/lanes.txt" "$work/phases.txt")
    "$meas" skew "$wave" --first 'v(ckp)' --second 'v(ckn)' --level "$vmid" --from "$from" --to "$quad_to" \
        | sed 's/^skew_/ckn_skew_/'
    "$meas" clock "$wave" --signal 'v(ckp)' --level "$vmid" --from "$from" --to "$quad_to" \
        | sed -n 's/^\(duty_pct\|swing_v\|edge_ps\) /ckp_\1 /p'
    "$meas" clock "$wave" --signal 'v(ckn)' --level "$vmid" --from "$from" --to "$quad_to" \
        | sed -n 's/^\(duty_pct\|swing_v\|edge_ps\) /ckn_\1 /p'
    "$meas" clock "$wave" --signal 'v(li0)' --level "$vmid" --from "$from" --to "$quad_to" \
        | sed -n 's/^\(swing_v\|edge_ps\) /lane_\1 /p'
    "$meas" freq "$wave" --signal 'v(outp)' --minus 'v(outn)' --from "$from" | sed 's/^freq_hz /osc_freq_hz /'
    "$meas" power "$wave" --vdd "$vdd" --from "$from" --to "$quad_to" \
        'i(vdd_vcobuf)=vcobuf' 'i(vdd_qdiv)=qdiv' 'i(vdd_lane)=lanes' 'i(vdd_mon)=monitor' 'i(vdd_servo)=servo'

    # Servo: its own offset is the balance left at the driven phases, which it senses
    awk '$1 == "iq_balance_deg" { print "servo_offset_deg = " $3 }' "$work/phases.txt"
    corp=$("$meas" mean "$wave" --signal 'v(corp)' --from "$from" --to "$quad_to" | value mean_v)
    corn=$("$meas" mean "$wave" --signal 'v(corn)' --from "$from" --to "$quad_to" | value mean_v)
    echo "servo_held_v = $(calc "$corp - $corn")"

    echo "code = $code"
    echo "vctrl_v = $vctrl"
    echo "search_freq_hz = ${searched[$code]}"
    cpu_figures
}
