# LOOP MODEL FROM BLOCK RUNS
# The corner tables (tuning, pump and loop values) go to $work/tables, and the model reads them.

# shellcheck source=bench/loopnoise.sh
source "$decks/loopnoise.sh"
# shellcheck source=bench/oscnoise.sh
source "$decks/oscnoise.sh"

# analyse RUN DECK ANALYSIS NAME=VALUE... runs a DC or AC deck, whose analysis line is given here.
analyse() {
    local run=$work/$1 deck=$decks/$2 analysis=$3 line=""
    shift 3
    mkdir -p "$run"
    ln -sf "$header" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    for pair in "$@"; do
        line+=" $pair"
    done
    {
        echo "* parameters of this run"
        [ -z "$line" ] || echo ".param$line"
        echo "$analysis"
    } > "$run/run.spice"
    rm -f "$run/wave.txt"
    ngspice_in "$run" "$deck" ngspice.log cpu.txt || fail "ngspice failed in $run (see ngspice.log)"
    if grep -Eiq '^(error|fatal)|error:|simulation\(s\) aborted|could not find a valid modelname|unable to open' "$run/ngspice.log"; then
        fail "ngspice reported an error in $run: $(grep -Eim1 '^(error|fatal)|error:|aborted|modelname|unable' "$run/ngspice.log")"
    fi
    [ -s "$run/wave.txt" ] || fail "run $run wrote no table"
}

# OPERATING POINT OF THE VCO DECK
# The deck's own guess with source stepping finds no operating point at ff, so the guess that every
# vco and port run starts from is made here, from the tank and varactor gates set by hand.
seed_vco() {
    local run=$work/vco_guess
    mkdir -p "$run"
    ln -sf "$header" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    ln -sf "$decks/vco_deck.spice" "$run/vco_deck.spice"
    echo ".param vctrl=$vmid cm=$vmid $(bits 7)" > "$run/run.spice"
    sed -e '/^\.ic /d' -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' \
        -e "s|^\.include nodeset.spice$|.include $decks/vco_nodeset.spice|" "$decks/vco.sp" > "$run/guess.sp"
    printf '.control\nop\nprint all > guess.txt\n.endc\n.end\n' >> "$run/guess.sp"
    ngspice_in "$run" guess.sp guess.log cpu.txt || fail "no operating point for the vco deck (see $run/guess.log)"
    grep -q '^outp = ' "$run/guess.txt" 2>/dev/null || fail "no operating point for the vco deck (see $run/guess.log)"
    awk '$2 == "=" && $1 !~ /#/ && $1 !~ /^@/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$run/guess.txt" \
        > "$work/nodeset_vco.spice"
    cp "$work/nodeset_vco.spice" "$work/nodeset_port.spice"
}

# The search reads the frequencies at VDD/2 that are already in the table.
tabled() {
    awk -v code="$1" -v vctrl="$2" '$1 == code && $2 == vctrl { print $3; found = 1 } END { exit !found }' \
        "$work/tuning_rows.txt" || fail "no tuning row for code $1 at $2 V"
}

# tuning_table: the tuning rows so far as the model's table
tuning_table() {
    {
        echo "# oscillator frequency against control voltage, $SIGNOFF_CORNER"
        echo "# code vctrl_v freq_hz"
        sort -n -k1,1 -k2,2 "$work/tuning_rows.txt"
    } > "$work/tables/tuning.txt"
}

# pulse_train NAME ERROR VCP: the bias, PFD, pump and filter of the offset deck at VCP, with FB off REF by
# ERROR on the last seven of eleven edges, 8 ns apart with 30 ps edges; prints the current of the source
# that the error leaves on alone
pulse_train() {
    local run=$work/$1
    mkdir -p "$run"
    awk -v error="$2" -v vdd="$vdd" '
        function clock(name, shift,   k, t) {
            printf "V%ssource %ssource 0 pwl(0 0\n", name, name
            for (k = 0; k < 11; k++) {
                t = 4e-9 + k * 8e-9 + (shift && k >= 4 ? error : 0)
                printf "+ %.12e 0 %.12e %.6g %.12e %.6g %.12e 0\n", t - 15e-12, t + 15e-12, vdd, t + 4e-9 - 15e-12, vdd, t + 4e-9 + 15e-12
            }
            print "+ )"
        }
        BEGIN { clock("ref", 0); clock("fb", 1) }' > "$run/clocks.spice"
    simulate "$1" offset.sp tran=92e-9 step=10p vstart="$3"
    "$meas" pulses "$run/wave.txt" --ref 'v(ref)' --fb 'v(fb)' --current 'i(vpump)' --level "$vmid" | value alone_ua
}

# LOOP BLOCKS AT A CODE
# loop_blocks CODE: the control port at CODE, the pump, the HOLD divider, the filter and the PFD as
# the model's pump and loop tables (sets cport)
loop_blocks() {
    local code=$1 tables=$work/tables

    # Control port while oscillating
    # shellcheck disable=SC2046
    simulate port port.sp tran=14e-9 vctrl="$vmid" vstep=0.1 tstep=9e-9 cm="$cm" $(bits "$code")
    cport=$("$meas" port "$work/port/wave.txt" --voltage 'v(vctrl)' --current 'i(vctrl)' --from 6e-9 --step 9e-9 \
        --settle 1e-9 | value cport_f)

    # Pump currents
    # The stop lies half a step past VDD - 0.4 V, so rounding cannot drop the last point.
    local step sweep
    step=$(calc "($vhigh-$vlow)/20")
    sweep=".dc Vforce $vlow $(calc "$vhigh+$step/2") $step"
    analyse pump_up pump.sp "$sweep" enable=1 hold=0 up=1 down=0
    analyse pump_down pump.sp "$sweep" enable=1 hold=0 up=0 down=1
    {
        echo "# pump current magnitudes against VCP, $SIGNOFF_CORNER"
        "$meas" pump --up "$work/pump_up/wave.txt" --down "$work/pump_down/wave.txt"
    } > "$tables/pump.txt"

    # Pump sources on alone
    # A train of 100 ps errors, the size of the phase step, each way at the lock point of the code's
    # curve. Seven pulses in a row carry the charge that the pump's own nodes hold back or give up, which
    # the DC sweep cannot show.
    local lock up_alone down_alone
    awk -v code="$code" '!/^#/ && $1 == code { print $2, $3 }' "$tables/tuning.txt" > "$work/lock_curve.txt"
    lock=$("$meas" solve "$work/lock_curve.txt" --target 4e9 | value vctrl_v)
    up_alone=$(pulse_train pulses_up 100e-12 "$lock")
    down_alone=$(pulse_train pulses_down -100e-12 "$lock")

    # HOLD resistance
    # As in the bank search: pump disabled, HOLD high.
    analyse hold pump.sp ".dc Vforce $(calc "$vmid-0.05") $(calc "$vmid+0.075") 0.05" enable=0 hold=1 up=0 down=0
    local hold
    hold=$("$meas" hold "$work/hold/wave.txt" | value hold_ohm)

    # Loop filter
    analyse filter lpf.sp ".ac dec 20 1e3 1e9" cport="$cport"
    "$meas" filter "$work/filter/wave.txt" > "$work/filter/fit.txt"

    # PFD reset and skew
    # Measured at the gates of the switches that steer current into VCP (UPB and DN), over the
    # last three of four cycles.
    simulate pfd pfd.sp tran=34e-9
    "$meas" pfd "$work/pfd/wave.txt" --up 'v(upb)' --up-low --down 'v(dn)' --level "$vmid" --from 9e-9 \
        > "$work/pfd/timing.txt"

    {
        echo "# loop values, $SIGNOFF_CORNER"
        echo "fref_hz = 125e6"
        echo "n = 32"
        echo "vdd_v = $vdd"
        local name
        for name in r2_ohm c1_f c2_f r3_ohm c3_f; do
            echo "$name = $(value "$name" < "$work/filter/fit.txt")"
        done
        for name in reset_s skew_s; do
            echo "$name = $(value "$name" < "$work/pfd/timing.txt")"
        done
        echo "hold_ohm = $hold"
        echo "alone_vcp_v = $lock"
        echo "up_alone_a = $(calc "$up_alone*1e-6")"
        echo "down_alone_a = $(calc "$down_alone*1e-6")"
    } > "$tables/loop.txt"
    "$meas" corner "$tables" > /dev/null
}

# The noise runs of the jitter estimate run at the slow corner, where the specification gives the
# jitter, and wherever SOKBENCH_NOISE=1 asks for them (make jitter, make crossings).
noise_wanted() { [ "$bench" = model ] && { [ "$SIGNOFF_CORNER" = ss ] || [ "${SOKBENCH_NOISE:-0}" = 1 ]; }; }

bench_model() {
    local tables=$work/tables code vctrl cport
    mkdir -p "$tables"

    # OSCILLATOR TUNING
    # The calibration holds VCTRL at VDD/2, so every code is run there. The searched code is run
    # every 0.1 V across the window and its neighbours at both ends of it, where the loop can take them.
    seed_vco
    calibrate
    : > "$work/tuning_rows.txt"
    tuning_points $(for code in $(seq 0 15); do echo "$code:$vmid"; done)
    local searched_code
    searched_code=$(search tabled | tail -n 1)
    model_code=$searched_code
    local points=()
    for vctrl in $(grid_voltages); do
        [ "$vctrl" = "$vmid" ] || points+=("$searched_code:$vctrl")
    done
    for code in $((searched_code - 1)) $((searched_code + 1)); do
        if [ "$code" -ge 0 ] && [ "$code" -le 15 ]; then
            points+=("$code:$vlow" "$code:$vhigh")
        fi
    done
    tuning_points "${points[@]}"
    tuning_table

    loop_blocks "$searched_code"

    # NOISE
    if noise_wanted; then
        loop_noise "$cport" "$searched_code"
        oscillator_noise "$searched_code" "$(tuned_vctrl "$searched_code")"
    fi

    # FIGURES
    echo "cport_f = $cport"
    grep -v '^#' "$tables/loop.txt"
    value fit_error_pct < "$work/filter/fit.txt" | sed 's/^/fit_error_pct = /'

    local model=$root/build/sokmodel
    [ -x "$model" ] || fail "no loop model at $model; run make first"
    "$model" linear --corner "$tables" || fail "the loop model failed on $tables"
    "$model" cold --corner "$tables" | grep '^cold_lock_us = ' || fail "the loop model gave no cold start"

    # JITTER ESTIMATE
    if noise_wanted; then
        "$model" jitter --corner "$tables" --spectrum "$work/phase_noise.txt" > "$work/jitter.txt" \
            || fail "the loop model gave no jitter estimate"
        grep '^jitter_ps = ' "$work/jitter.txt" || fail "the loop model printed no jitter_ps"
    fi
}
