# Shared by every bench of bench/sokbench: run folders, ngspice runs, the bank search.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
decks=$root/bench
meas=${SOKMEAS:-$root/build/sokmeas}

fail() { echo "sokbench: $*" >&2; exit 1; }

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set; run the bench through signoff"
done
[ -x "$meas" ] || fail "no measurement tool at $meas; run make first"
command -v ngspice >/dev/null || fail "ngspice is not installed"

vdd=$SIGNOFF_VDD
work=$SIGNOFF_DIR
header=$SIGNOFF_HEADER
calc() { awk "BEGIN { printf \"%.6g\", $* }"; }
vlow=0.4
vmid=$(calc "$vdd/2")
vhigh=$(calc "$vdd-0.4")

# ONE NGSPICE RUN
# simulate RUN DECK PARAMETERS... writes RUN/run.spice and runs the deck in RUN.
# tran=STOP sets the transient and step=MAX its maximum step, every other NAME=VALUE becomes a
# .param. Every run whose results feed another keeps the default step, 50 steps of a 4 GHz cycle,
# because trap slows an LC tank by an amount that depends on the step.
simulate() {
    local run=$work/$1 deck=$decks/$2 stop="" line="" step=5p
    shift 2
    mkdir -p "$run"
    ln -sf "$header" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    ln -sf "$root/spice/clkgen.spice" "$run/clkgen.spice"
    ln -sf "$root/spice/pll.spice" "$run/pll.spice"
    ln -sf "$decks/pll_deck.spice" "$run/pll_deck.spice"
    ln -sf "$decks/vco_deck.spice" "$run/vco_deck.spice"
    for pair in "$@"; do
        case $pair in
            tran=*) stop=${pair#tran=} ;;
            step=*) step=${pair#step=} ;;
            *) line+=" $pair" ;;
        esac
    done
    [ -n "$stop" ] || fail "run $run has no transient length"
    {
        echo "* parameters of this run"
        [ -z "$line" ] || echo ".param$line"
        echo ".tran 5p $stop 0 $step"
    } > "$run/run.spice"
    rm -f "$run/wave.txt" "$run/wave.raw"
    guess "$run" "$deck"
    if ! (cd "$run" && ngspice -b "$deck" > ngspice.log 2>&1); then
        fail "ngspice failed in $run (see ngspice.log)"
    fi
    if grep -Eiq '^(error|fatal)|error:|timestep too small|simulation\(s\) aborted|could not find a valid modelname|unable to open' "$run/ngspice.log"; then
        fail "ngspice reported an error in $run: $(grep -Eim1 '^(error|fatal)|error:|timestep too small|aborted|modelname|unable' "$run/ngspice.log")"
    fi
    [ -s "$run/wave.txt" ] || [ -s "$run/wave.raw" ] || fail "run $run wrote no waveform"
    if grep -q "Transient op started" "$run/ngspice.log"; then
        fail "run $run found its operating point only by a short transient, so it would start unsettled"
    fi
}

# STARTING GUESS
# guess RUN DECK: the deck's operating point without its initial conditions becomes
# RUN/nodeset.spice. With the kick held by .ic, the deck at ff otherwise falls back to a transient
# operating point in which the divider rings forever. Lines "* guess: ..." of the deck go into the
# guess only, and "* guess: none" leaves the deck without one. The guess of the first run of each
# deck serves the later ones.
guess() {
    local run=$1 deck=$2 name
    name=$(basename "$deck" .sp)
    if grep -q '^\* guess: none$' "$deck"; then
        : > "$work/nodeset_$name.spice"
    elif [ ! -s "$work/nodeset_$name.spice" ]; then
        sed -e '/^\.ic /d' -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' -e '/^\.include nodeset.spice$/d' "$deck" > "$run/guess.sp"
        sed -n 's/^\* guess: //p' "$deck" >> "$run/guess.sp"
        printf '.control\nop\nprint all > guess.txt\n.endc\n.end\n' >> "$run/guess.sp"
        (cd "$run" && ngspice -b guess.sp > guess.log 2>&1) || fail "no operating point for $deck in $run (see guess.log)"
        [ -s "$run/guess.txt" ] || fail "no operating point for $deck in $run (see guess.log)"
        awk '$2 == "=" && $1 !~ /#/ && $1 !~ /^@/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$run/guess.txt" > "$work/nodeset_$name.spice"
    fi
    cp "$work/nodeset_$name.spice" "$run/nodeset.spice"
}

# value NAME < figures: the number printed as NAME = number
value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' \
        || fail "no figure $1"
}

bits() {
    local code=$1
    echo "bit0=$((code & 1)) bit1=$(((code >> 1) & 1)) bit2=$(((code >> 2) & 1)) bit3=$(((code >> 3) & 1))"
}

# COMMON MODE OF THE RUNNING OSCILLATOR
# Two runs in the middle of the bank, each started at the common mode that the one before found.
# Every later run starts its kick there. Sets cm.
cm=""
calibrate() {
    cm=$vmid
    local pass
    for pass in 1 2; do
        # shellcheck disable=SC2046
        simulate "common_mode$pass" vco.sp tran=14e-9 vctrl="$vmid" cm="$cm" $(bits 7)
        cm=$("$meas" mean "$work/common_mode$pass/wave.txt" --signal 'v(outp)' --from 7e-9 --to 14e-9 | value mean_v)
    done
}

# OSCILLATOR FREQUENCY AT ONE CODE AND CONTROL VOLTAGE
oscillator() {
    local run=$1 code=$2 vctrl=$3
    [ -n "$cm" ] || fail "the oscillator common mode is not calibrated"
    # shellcheck disable=SC2046
    simulate "$run" vco.sp tran=14e-9 vctrl="$vctrl" cm="$cm" $(bits "$code")
    "$meas" freq "$work/$run/wave.txt" --signal 'v(outp)' --minus 'v(outn)' --from 7e-9 | value freq_hz
}

# BANK SEARCH
# search DECKFUNCTION: the code whose frequency at VDD/2 is nearest 4.0 GHz, by the same
# binary search on the falling curve of frequency against code that the calibration makes.
declare -A searched
search() {
    local measure=$1 low=0 high=15 middle
    searched=()
    searched[0]=$($measure 0 "$vmid")
    searched[15]=$($measure 15 "$vmid")
    if awk -v f="${searched[0]}" 'BEGIN { exit !(f <= 4e9) }'; then echo 0; return; fi
    if awk -v f="${searched[15]}" 'BEGIN { exit !(f >= 4e9) }'; then echo 15; return; fi
    while [ $((high - low)) -gt 1 ]; do
        middle=$(((low + high) / 2))
        searched[$middle]=$($measure "$middle" "$vmid")
        if awk -v f="${searched[$middle]}" 'BEGIN { exit !(f >= 4e9) }'; then low=$middle; else high=$middle; fi
    done
    awk -v a="${searched[$low]}" -v b="${searched[$high]}" -v low=$low -v high=$high \
        'BEGIN { da = a - 4e9; db = 4e9 - b; print (da <= db) ? low : high }'
}

# The searched code at this corner's VDD/2, as the calibration takes it.
bank_oscillator() { oscillator "search_code$1_$2" "$1" "$2"; }
