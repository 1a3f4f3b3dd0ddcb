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
# A failed calculation stops the whole bench, even inside a command substitution.
calc() {
    awk "BEGIN { printf \"%.6g\", $* }" || { echo "sokbench: cannot compute $*" >&2; kill -TERM $$; exit 1; }
}
# LANE OUTPUTS AND DRIVEN PHASES OF CLKGEN
# Phases in the order I, Q, IB, QB, as sokmeas quad takes them.
lane_outputs=()
for lane in 0 1 2 3; do
    lane_outputs+=(--lane "v(li$lane),v(lq$lane),v(lib$lane),v(lqb$lane)")
done
driven_phases=(--lane 'v(xclkgen.phase_i),v(xclkgen.phase_q),v(xclkgen.phase_ib),v(xclkgen.phase_qb)')

vlow=0.4
vmid=$(calc "$vdd/2")
vhigh=$(calc "$vdd-0.4")

# RUN SLOTS
# signoff starts many benches at once, and several benches run ngspice runs side by side, so every
# ngspice run on the machine first takes one of its slots, one a core. Under more runs than cores
# every run's CPU time grows too, not only its wall time.
# signoff sets OMP_NUM_THREADS=1, which nproc would read as the count of cores.
slots=${SOKBENCH_SLOTS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
slot_folder=${SOKBENCH_SLOT_FOLDER:-/tmp/sokclk-slots}
mkdir -p "$slot_folder" || fail "cannot make the run slots in $slot_folder"

# A run of the whole deck holds about 1 GB, and its CPU time grows with the runs beside it: the same
# 6 ns whole-deck run took 75 CPU seconds alone, 85 to 89 with four of them at once and 112 to 154
# with eight on the eight cores. The cycles bench's chain of runs (its block runs, then its whole-deck
# runs) is the longest of a whole run, so a waiting run goes first in this order: a whole-deck run,
# then a smaller run of the chain, then the rest. At most all but two slots hold whole-deck runs, so
# that the smaller benches' chains keep moving.
heavy_decks="cycles.sp"
chain_benches="cycles"
heavy_slots=${SOKBENCH_HEAVY_SLOTS:-$(( slots > 2 ? slots - 2 : 1 ))}

# live_mark KIND: true while a run of a live process has left a mark KIND.PID while it waits for its slot
live_mark() {
    local mark pid found=1
    for mark in "$slot_folder/$1".*; do
        [ -e "$mark" ] || continue
        pid=${mark##*.}
        if kill -0 "$pid" 2> /dev/null; then
            found=0
        else
            rm -f "$mark"
        fi
    done
    return $found
}

# waiting_heavy: true while a whole-deck run waits for its slot and a heavy slot is free
waiting_heavy() {
    local heavy
    live_mark waiting || return 1
    for heavy in $(seq 1 "$heavy_slots"); do
        flock -n -E 200 "$slot_folder/heavy$heavy" true && return 0
    done
    return 1
}

# ngspice_in RUN DECK LOG CPU: ngspice on DECK in RUN, its output in RUN/LOG and its user and system
# seconds in RUN/CPU, once a slot is free, and for a deck of heavy_decks a heavy slot too; the exit
# status is ngspice's
ngspice_in() {
    local run=$1 deck=$2 log=$3 cpu=$4 slot heavy first locks status TIMEFORMAT='%U %S'
    local pool=0 mark="" chain=0
    case " $heavy_decks " in
        *" $(basename "$deck") "*) pool=$heavy_slots ;;
    esac
    case " $chain_benches " in
        *" ${bench:-} "*) chain=1 ;;
    esac
    if [ "$pool" -gt 0 ]; then
        mark=$slot_folder/waiting.$BASHPID
    elif [ "$chain" -eq 1 ]; then
        mark=$slot_folder/chain.$BASHPID
    fi
    [ -z "$mark" ] || : > "$mark"
    # Heavy slot 0 means none: a smaller run takes no heavy slot, and a whole-deck run one of 1 to pool.
    first=$(( pool > 0 ? 1 : 0 ))
    while :; do
        if [ "$pool" -gt 0 ] || { ! waiting_heavy && { [ "$chain" -eq 1 ] || ! live_mark chain; }; }; then
            for slot in $(seq 1 "$slots"); do
                for heavy in $(seq "$first" "$pool"); do
                    locks=()
                    [ "$heavy" -eq 0 ] || locks=(flock -n -E 200 "$slot_folder/heavy$heavy")
                    # The run is timed in a subshell of its own, because bash's time counts every child
                    # that the timing shell reaps meanwhile, and a bench's background runs ending then
                    # were counted twice.
                    status=0
                    ( time "${locks[@]}" flock -n -E 200 "$slot_folder/$slot" \
                        sh -c '[ -z "$4" ] || rm -f "$4"; cd "$1" && exec ngspice -b "$2" > "$3" 2>&1' \
                        ngspice "$run" "$deck" "$log" "$mark" ) 2> "$run/$cpu.wait" \
                        || status=$?
                    if [ "$status" -ne 200 ]; then
                        [ -z "$mark" ] || rm -f "$mark"
                        mv "$run/$cpu.wait" "$run/$cpu"
                        return "$status"
                    fi
                done
            done
        fi
        sleep 2
    done
}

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
    ln -sf "$decks/quad_core.spice" "$run/quad_core.spice"
    ln -sf "$decks/clock_path.spice" "$run/clock_path.spice"
    ln -sf "$decks/vco_seed.spice" "$run/vco_seed.spice"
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
    if grep -q '^\.include nodeset.spice$' "$deck"; then
        guess "$run" "$deck"
    fi
    ngspice_in "$run" "$deck" ngspice.log cpu.txt || fail "ngspice failed in $run (see ngspice.log)"
    # At ff, Newton and dynamic gmin stepping in the whole deck's operating point visit points where the
    # varactor model's cosh overflows, and ngspice reports each one before gmin stepping converges. Those
    # reports are let pass only ahead of the transient and only when the operating point was found.
    awk -v found="$(grep -c 'gmin stepping completed' "$run/ngspice.log")" '
        /Initial Transient Solution/ { started = 1 }
        !started && found > 0 && /out of range for cosh/ { skip = 1; next }
        skip && /^ *in line / { skip = 0; next }
        { skip = 0; print }' "$run/ngspice.log" > "$run/ngspice_checked.log"
    if grep -Eiq '^(error|fatal)|error:|timestep too small|simulation\(s\) aborted|could not find a valid modelname|unable to open' "$run/ngspice_checked.log"; then
        fail "ngspice reported an error in $run: $(grep -Eim1 '^(error|fatal)|error:|timestep too small|aborted|modelname|unable' "$run/ngspice_checked.log")"
    fi
    [ -s "$run/wave.txt" ] || [ -s "$run/wave.raw" ] || fail "run $run wrote no waveform"
    if grep -q "Transient op started" "$run/ngspice.log"; then
        fail "run $run found its operating point only by a short transient, so it would start unsettled"
    fi
}

# CPU TIME
# Minutes of every ngspice run of this bench on stderr, the total and the longest as figures.
cpu_figures() {
    local file total=0 longest=0 minutes
    for file in "$work"/*/cpu.txt; do
        [ -s "$file" ] || fail "no CPU time in $file"
        minutes=$(awk '{ printf "%.3f", ($1 + $2) / 60 }' "$file")
        echo "cpu: $(basename "$(dirname "$file")") $minutes min" >&2
        total=$(calc "$total+$minutes")
        longest=$(awk -v a="$longest" -v b="$minutes" 'BEGIN { print (b > a) ? b : a }')
    done
    echo "cpu_min = $total"
    echo "longest_run_cpu_min = $longest"
}

# STARTING GUESS
# guess RUN DECK [CPU]: the deck's operating point without its initial conditions becomes
# RUN/nodeset.spice. With the kick held by .ic, the deck at ff otherwise falls back to a transient
# operating point in which the divider rings forever. Lines "* guess: ..." of the deck go into the
# guess only, and "* guess: none" leaves the deck without one. The guess of the first run of each
# deck serves the later ones.
guess() {
    local run=$1 deck=$2 cpu=${3:-guess_cpu.txt} name
    name=$(basename "$deck" .sp)
    if grep -q '^\* guess: none$' "$deck"; then
        : > "$work/nodeset_$name.spice"
    elif [ ! -s "$work/nodeset_$name.spice" ]; then
        sed -e '/^\.ic /d' -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' -e '/^\.include nodeset.spice$/d' "$deck" > "$run/guess.sp"
        sed -n 's/^\* guess: //p' "$deck" >> "$run/guess.sp"
        printf '.control\nop\nprint all > guess.txt\n.endc\n.end\n' >> "$run/guess.sp"
        ngspice_in "$run" guess.sp guess.log "$cpu" || fail "no operating point for $deck in $run (see guess.log)"
        [ -s "$run/guess.txt" ] || fail "no operating point for $deck in $run (see guess.log)"
        awk '$2 == "=" && $1 !~ /#/ && $1 !~ /^@/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$run/guess.txt" > "$work/nodeset_$name.spice"
    fi
    cp "$work/nodeset_$name.spice" "$run/nodeset.spice"
}

# header_at NAME TEMP VDD: the corner header at another temperature and supply, as header
header_at() {
    header=$work/header_$1.spice
    sed -e "s/^\.temp .*/.temp $2/" -e "s/^\.param vdd=.*/.param vdd=$3/" "$SIGNOFF_HEADER" > "$header"
    grep -q "^\.temp $2\$" "$header" && grep -q "^\.param vdd=$3\$" "$header" \
        || fail "could not set $1 conditions in the corner header"
    [ "$(grep -c '^\.temp \|^\.param vdd=' "$header")" -eq 2 ] || fail "the corner header sets temp or vdd more than once"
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

# OSCILLATOR RUNS OF THE VCO DECK
# Each run lasts 8 ns and is read from 4 ns on, 16 cycles. In the 14 ns runs of the vco bench at tt,
# ss and ff (read from 7 ns before) the tank held at least 89 % of its final swing by 4 ns at every
# code, and the frequency read from 4 to 8 ns lay within 0.41 MHz of the one read from 7 to 14 ns
# (about 3 mV of VCTRL at the bank's gain), because the varactor gates still creep by about 0.1 MHz
# every 2 ns.
vco_length=8e-9
vco_from=4e-9

# COMMON MODE OF THE RUNNING OSCILLATOR
# Two runs in the middle of the bank, each started at the common mode that the one before found.
# Every later run starts its kick there. Sets cm.
cm=""
calibrate() {
    cm=$vmid
    local pass
    for pass in 1 2; do
        # shellcheck disable=SC2046
        simulate "common_mode$pass" vco.sp tran=$vco_length vctrl="$vmid" cm="$cm" $(bits 7)
        cm=$("$meas" mean "$work/common_mode$pass/wave.txt" --signal 'v(outp)' --from $vco_from --to $vco_length | value mean_v)
    done
}

# OSCILLATOR FREQUENCY AT ONE CODE AND CONTROL VOLTAGE
oscillator() {
    local run=$1 code=$2 vctrl=$3
    [ -n "$cm" ] || fail "the oscillator common mode is not calibrated"
    # shellcheck disable=SC2046
    simulate "$run" vco.sp tran=$vco_length vctrl="$vctrl" cm="$cm" $(bits "$code")
    oscillator_freq "$run"
}

# oscillator_freq RUN: the frequency of an oscillator run made before
oscillator_freq() {
    "$meas" freq "$work/$1/wave.txt" --signal 'v(outp)' --minus 'v(outn)' --from $vco_from | value freq_hz
}

# tuning_point CODE VCTRL: one oscillator run, its row "code vctrl freq" in its folder's row.txt
tuning_point() {
    local run=tuning_code$1_$2 freq
    freq=$(oscillator "$run" "$1" "$2")
    echo "$1 $2 $freq" > "$work/$run/row.txt"
}

# tuning_points CODE:VCTRL...: the tuning runs four at a time, their rows added in the order given.
# SOKBENCH_JOBS sets another count, for a bench that must share fewer cores.
tuning_jobs=${SOKBENCH_JOBS:-4}
tuning_points() {
    local point running=() rows=() pid
    for point in "$@"; do
        tuning_point "${point%:*}" "${point#*:}" &
        running+=($!)
        rows+=("$work/tuning_code${point%:*}_${point#*:}/row.txt")
        if [ ${#running[@]} -ge "$tuning_jobs" ] || [ "$point" = "${*: -1}" ]; then
            for pid in "${running[@]}"; do
                wait "$pid" || fail "a tuning run failed"
            done
            running=()
        fi
    done
    cat "${rows[@]}" >> "$work/tuning_rows.txt"
}

# grid_voltages: the control voltages of a tuning curve, rising: the window's ends, VDD/2 and every
# 0.1 V from the low end
grid_voltages() {
    {
        echo "$vlow"
        echo "$vmid"
        awk -v low="$vlow" -v high="$vhigh" -v middle="$vmid" \
            'BEGIN { for (v = low + 0.1; v < high - 0.05; v += 0.1) if (v - middle > 0.001 || middle - v > 0.001) printf "%.2f\n", v }'
        echo "$vhigh"
    } | sort -g
}

# BANK SEARCH
# search DECKFUNCTION: the code whose frequency at VDD/2 is nearest 4.0 GHz, as the calibration's
# binary search finds it. Frequency falls as the code rises, so a walk from code 7 to the two
# adjacent codes around 4.0 GHz ends on the same pair, in two to four runs where the binary search
# takes six. On a tie the lower code is kept, as in the calibration.
declare -A searched
search() {
    local measure=$1 code=7 step next
    searched=()
    searched[$code]=$($measure "$code" "$vmid")
    step=$(awk -v f="${searched[$code]}" 'BEGIN { print (f >= 4e9) ? 1 : -1 }')
    while :; do
        next=$((code + step))
        if [ "$next" -lt 0 ] || [ "$next" -gt 15 ]; then
            echo "$code"
            return
        fi
        searched[$next]=$($measure "$next" "$vmid")
        if awk -v f="${searched[$next]}" -v step="$step" 'BEGIN { exit !(step > 0 ? f < 4e9 : f >= 4e9) }'; then
            break
        fi
        code=$next
    done
    local low=$((code < next ? code : next)) high=$((code < next ? next : code))
    awk -v a="${searched[$low]}" -v b="${searched[$high]}" -v low=$low -v high=$high \
        'BEGIN { da = a - 4e9; db = 4e9 - b; print (da <= db) ? low : high }'
}

# The searched code at this corner's VDD/2, as the calibration takes it.
bank_oscillator() { oscillator "search_code$1_$2" "$1" "$2"; }

# WHOLE DECK STARTED IN LOCK
# The whole deck finds its operating point from the design values in pll_deck.spice, with no guess
# run. Its oscillator starts at the running state, as two free runs of the same deck measure it at
# the falling zero crossing of the tank, where pll_deck.spice puts the coil current. A state file
# holds one "name value" line for each quantity:
#   cm, swing           common mode and differential peak of the tank
#   vctrl_ripple        VCTRL at the crossing less its mean
#   gate1_p ... gate3_n varactor gate below its tap at the start, so that its mean sits on the tap
#   tail mirror ibvco in_p in_n   slow nodes of the tail and of vcobuf, absolute
tank_sides=(--plus 'v(xpll.outp)' --minus 'v(xpll.outn)')
treset=0.3e-9
gates="gate1_p gate1_n gate2_p gate2_n gate3_p gate3_n"

state_value() {
    awk -v name="$1" '$1 == name { print $2; found = 1 } END { if (!found) exit 1 }' "$2" \
        || fail "no $1 in the oscillator state $2"
}

# start_lines STATE > start.spice
start_lines() {
    awk '
        BEGIN {
            node["tail"] = "xpll.xvco.tail"; node["mirror"] = "xpll.xvco.mirror"; node["ibvco"] = "xpll.ibvco"
            node["in_p"] = "xpll.xvcobuf.in_p"; node["in_n"] = "xpll.xvcobuf.in_n"
            tap["gate1_p"] = tap["gate1_n"] = "tap_low"
            tap["gate2_p"] = tap["gate2_n"] = "tap_middle"
            tap["gate3_p"] = tap["gate3_n"] = "tap_high"
        }
        $1 in node { printf ".ic v(%s)=%s\n", node[$1], $2 }
        $1 in tap { printf ".ic v(xpll.xvco.%s)={%s-(%s)}\n", $1, tap[$1], $2 }' "$1"
}

# seed_lines RUN > SEED: the initial transient solution that RUN printed to its log, as .nodeset lines of
# every circuit node (device internal nodes cannot be named)
seed_lines() {
    local log=$work/$1/ngspice.log
    awk '
        /^Initial Transient Solution/ { table = 1; next }
        table && /^No\. of Data Rows/ { exit }
        table && NF == 2 && $1 !~ /#/ && $2 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { printf ".nodeset v(%s)=%s\n", $1, $2 }' "$log"
    grep -q '^Initial Transient Solution' "$log" || fail "no operating point in $log to seed later runs"
}

# lock_run RUN STATE VSTART LENGTH PUMP REFERENCE: the whole deck from the state, VCTRL at VSTART,
# REFERENCE holding the REF source
# From the design values alone the whole deck's operating point takes 1900 (pump off) to 3300 (pump on)
# iterations of dynamic gmin stepping. A run starts instead from $work/seed_pumpPUMP.spice when that
# exists, the operating point of an earlier run with the pump in the same state, and Newton then reaches
# the same point in about ten iterations. A seed with the pump in the other state is too far off, and
# gmin stepping starts again.
lock_run() {
    local run=$1 state=$2 vstart=$3 length=$4 pump=$5 reference=$6 seed=$work/seed_pump$5.spice
    mkdir -p "$work/$run"
    cp "$reference" "$work/$run/reference.spice"
    {
        start_lines "$state"
        [ ! -s "$seed" ] || cat "$seed"
    } > "$work/$run/start.spice"
    # shellcheck disable=SC2046
    simulate "$run" cycles.sp tran="$length" vstart="$vstart" pump="$pump" treset=$treset \
        cm="$(state_value cm "$state")" swing="$(state_value swing "$state")" \
        ripple="$(state_value vctrl_ripple "$state")" $(bits "$code")
}

# measure_state RUN OLDSTATE > STATE: the state of a free run of 6 ns that started from OLDSTATE
measure_state() {
    local wave=$work/$1/wave.txt old=$2 tank gate tap error
    local late=(--from 2e-9 --to 6e-9) early=(--from 1e-9 --to 3e-9)
    tank=$("$meas" tank "$wave" "${tank_sides[@]}" "${late[@]}")
    echo "freq $(value freq_hz <<< "$tank")"
    echo "cm $(value common_mode_v <<< "$tank")"
    echo "swing $(value swing_v <<< "$tank")"
    at_crossing() { "$meas" phase "$wave" "${tank_sides[@]}" "${late[@]}" --signal "$1"; }
    local vctrl mirror
    vctrl=$(at_crossing 'v(vctrl)')
    echo "vctrl $(value mean_v <<< "$vctrl")"
    echo "vctrl_ripple $(calc "$(value phase_v <<< "$vctrl")-$(value mean_v <<< "$vctrl")")"

    # The gates relax over about 60 ns, so their error is read in the first cycles.
    for gate in $gates; do
        case $gate in
            gate1*) tap=bias_low ;;
            gate2*) tap=bias_middle ;;
            gate3*) tap=bias_high ;;
        esac
        error=$(calc "$("$meas" mean "$wave" --signal "v(xpll.xvco.$gate)" "${early[@]}" | value mean_v) \
            - $("$meas" mean "$wave" --signal "v(xpll.xvco.$tap)" "${early[@]}" | value mean_v)")
        echo "$gate $(calc "$(state_value "$gate" "$old")+$error")"
    done

    # The tail mirror recovers from a start away from its running state over about 10 ns, so it
    # starts at its operating point less the ripple that the tail couples onto it.
    echo "tail $(at_crossing 'v(xpll.xvco.tail)' | value phase_v)"
    mirror=$(at_crossing 'v(xpll.xvco.mirror)')
    echo "ibvco $("$meas" mean "$wave" --signal 'v(xpll.ibvco)' --from 0 --to 5e-12 | value mean_v)"
    echo "mirror $(calc "$("$meas" mean "$wave" --signal 'v(xpll.ibvco)' --from 0 --to 5e-12 | value mean_v) \
        + $(value phase_v <<< "$mirror") - $(value mean_v <<< "$mirror")")"
    echo "in_p $(at_crossing 'v(xpll.xvcobuf.in_p)' | value phase_v)"
    echo "in_n $(at_crossing 'v(xpll.xvcobuf.in_n)' | value phase_v)"
}

# interpolate A B V > STATE: both states taken linearly to VCTRL = V
interpolate() {
    awk -v target="$3" '
        FNR == NR { a[$1] = $2; next }
        { b[$1] = $2; order[++n] = $1 }
        END {
            share = (target - a["vctrl"]) / (b["vctrl"] - a["vctrl"])
            for (k = 1; k <= n; k++) printf "%s %.9g\n", order[k], a[order[k]] + share * (b[order[k]] - a[order[k]])
        }' "$1" "$2"
}

# lock_start [CODE RUN]: the searched code, the control voltage for 4.0 GHz and the oscillator state there
# (code, vstart and $work/state.txt), from the bank search and two free runs of the whole deck. A bench
# that has calibrated and searched the bank in its own block runs names the code and its vco run at VDD/2.
lock_start() {
    local tank_run
    if [ $# -eq 2 ]; then
        [ -n "$cm" ] || fail "the oscillator common mode is not calibrated"
        code=$1 tank_run=$2
    else
        calibrate
        code=$(search bank_oscillator | tail -n 1)
        tank_run=search_code${code}_$vmid
    fi
    [ -s "$work/$tank_run/wave.txt" ] || fail "no vco run $tank_run for the lock start"
    local rough=$work/state_rough.txt quiet=$work/quiet.spice gate run jobs=()
    echo "Vrefsource refsource 0 0" > "$quiet"
    rm -f "$work"/seed_pump*.spice

    # First start: the tank of the vco deck, gates on their taps, slow nodes at their operating point
    {
        "$meas" tank "$work/$tank_run/wave.txt" --plus 'v(outp)' --minus 'v(outn)' --from $vco_from --to $vco_length \
            | awk '$1 == "swing_v" { print "swing", $3 }'
        echo "cm $cm"
        echo "vctrl_ripple 0"
        for gate in $gates; do echo "$gate 0"; done
    } > "$rough"

    for run in "tune_low $vmid" "tune_high $(calc "$vmid+0.1")"; do
        set -- $run
        lock_run "$1" "$rough" "$2" 6e-9 0 "$quiet" &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a tuning run failed"
    done
    seed_lines tune_low > "$work/seed_pump0.spice"
    measure_state tune_low "$rough" > "$work/state_low.txt"
    measure_state tune_high "$rough" > "$work/state_high.txt"

    echo "# vctrl freq_hz" > "$work/lock.txt"
    for run in low high; do
        echo "$(state_value vctrl "$work/state_$run.txt") $(state_value freq "$work/state_$run.txt")" >> "$work/lock.txt"
    done
    vstart=$("$meas" solve "$work/lock.txt" --target 4e9 | value vctrl_v)
    interpolate "$work/state_low.txt" "$work/state_high.txt" "$vstart" > "$work/state_interpolated.txt"

    # The VCTRL ripple was read in runs that did not start on it, so a short run from the new state
    # checks the mean of VCTRL over its first cycles and moves the start of VCTRL once by the error.
    local error
    lock_run start_check "$work/state_interpolated.txt" "$vstart" 1.5e-9 0 "$quiet"
    error=$(calc "$("$meas" mean "$work/start_check/wave.txt" --signal 'v(vctrl)' --from 0.25e-9 --to 1.25e-9 | value mean_v)-$vstart")
    awk -v error="$error" '$1 == "vctrl_ripple" { $2 = $2 - error } { print }' "$work/state_interpolated.txt" > "$work/state.txt"
    echo "start_check_mv = $(calc "$error*1e3")"
}

# reference FIRST PERIOD SHIFT COUNT [STEPINDEX STEP] > reference.spice: COUNT REF rising edges from
# FIRST + SHIFT, PERIOD apart, with 30 ps edges; edges from STEPINDEX on (counted from 0) are STEP later
reference() {
    awk -v first="$1" -v period="$2" -v shift="$3" -v count="$4" -v from="${5:-1e9}" -v step="${6:-0}" -v vdd="$vdd" '
        BEGIN {
            print "Vrefsource refsource 0 pwl(0 0"
            for (k = 0; k < count; k++) {
                t = first + shift + k * period + (k >= from ? step : 0)
                printf "+ %.12e 0 %.12e %.6g %.12e %.6g %.12e 0\n", t - 15e-12, t + 15e-12, vdd, t + period / 2 - 15e-12, vdd, t + period / 2 + 15e-12
            }
            print "+ )"
        }'
}

# place_reference: a free run of the deck from the lock start with the pump off. Its first feedback
# edge and 32 periods of its oscillator place REF (sets first, period and freq). The oscillator
# settles on its frequency within about 2 ns, so the later feedback edges follow its period from there.
# Beside it, a run of 5 ps with the pump on finds the operating point of the runs in lock, which start
# from the same state, as their seed.
place_reference() {
    local wave=$work/placement/wave.txt job
    lock_run lock_seed "$work/state.txt" "$vstart" 5e-12 1 "$work/quiet.spice" &
    job=$!
    lock_run placement "$work/state.txt" "$vstart" "$placement_length" 0 "$work/quiet.spice"
    wait "$job" || fail "the operating point of the runs in lock failed"
    seed_lines lock_seed > "$work/seed_pump1.spice"
    first=$("$meas" edges "$wave" --signal 'v(xpll.fb)' --level "$vmid" --from "$treset" | value edge | head -n 1)
    freq=$("$meas" tank "$wave" "${tank_sides[@]}" --from 3e-9 --to "$placement_length" | value freq_hz)
    period=$(calc "32/$freq")
}
placement_length=18e-9

# start_figures RUN: VCTRL at the start of a run in lock against the placement run. Its step in the first
# nanoseconds, its drift over the placement run, and how far RUN strays from the placement run before the
# first REF edge.
start_figures() {
    local placement=$work/placement/wave.txt start placed followed
    mean_vctrl() { "$meas" mean "$1" --signal 'v(vctrl)' --from "$2" --to "$3" | value mean_v; }
    start=$(mean_vctrl "$placement" 0.25e-9 2.25e-9)
    placed=$(mean_vctrl "$placement" 0.25e-9 "$first")
    followed=$(mean_vctrl "$work/$1/wave.txt" 0.25e-9 "$first")
    echo "vctrl_start_mv = $(calc "($start-$vstart)*1e3")"
    echo "vctrl_placement_drift_mv = $(calc "($(mean_vctrl "$placement" "$(calc "$placement_length-2e-9")" "$placement_length")-$start)*1e3")"
    echo "vctrl_follow_mv = $(calc "($followed-$placed)*1e3")"
}

# STATIC PHASE OFFSET
# pump_offset: the FB minus REF error at which the pump, at VSTART, puts no net charge on the filter in a
# period (sets offset). REF and FB come from 50 ohm sources, FB with the 20 to 80 % rise of the feedback
# edge in the placement run, and FB is off REF by 0, 20 and -20 ps in turn.
pump_offset() {
    local rise errors="0 0 20e-12 -20e-12 0 20e-12 -20e-12 0" run=$work/offset
    fb_crossing() {
        "$meas" edges "$work/placement/wave.txt" --signal 'v(xpll.fb)' --level "$(calc "$1*$vdd")" --from "$treset" \
            | value edge | head -n 1
    }
    rise=$(calc "($(fb_crossing 0.8)-$(fb_crossing 0.2))/0.6")
    mkdir -p "$run"
    awk -v errors="$errors" -v period="$period" -v rise="$rise" -v vdd="$vdd" '
        function clock(name, shift,   k, t) {
            printf "V%ssource %ssource 0 pwl(0 0\n", name, name
            for (k = 1; k <= n; k++) {
                t = 4e-9 + (k - 1) * period + (shift ? error[k] : 0)
                edge = shift ? rise : 30e-12
                printf "+ %.12e 0 %.12e %.6g %.12e %.6g %.12e 0\n", t - edge / 2, t + edge / 2, vdd, t + period / 2 - 15e-12, vdd, t + period / 2 + 15e-12
            }
            print "+ )"
        }
        BEGIN { n = split(errors, error, " "); clock("ref", 0); clock("fb", 1) }' > "$run/clocks.spice"
    simulate offset offset.sp tran="$(calc "4e-9+8*$period")" step=10p vstart="$vstart"
    offset=$("$meas" offset "$run/wave.txt" --ref 'v(ref)' --fb 'v(fb)' --current 'i(vpump)' --level "$vmid" | value offset_ps)
    offset=$(calc "$offset*1e-12")
}
