# TEMPERATURE AND SUPPLY DRIFT AFTER CALIBRATION
# The code is searched at one extreme of temperature and supply and kept while the chip moves to
# the other one, where VCTRL must still reach 4.0 GHz inside the window with Kvco in its range.
declare -A drift_cm drift_freq

# condition NAME TEMP VDD: the corner header at that temperature and supply, and the common mode
# of the oscillator there, found once for each condition
condition() {
    local name=$1 temp=$2
    state=$name
    vdd=$3
    vlow=0.4
    vmid=$(calc "$vdd/2")
    vhigh=$(calc "$vdd-0.4")
    header_at "$name" "$temp" "$vdd"
    if [ -z "${drift_cm[$name]:-}" ]; then
        calibrate_at "$name"
        drift_cm[$name]=$cm
    fi
    cm=${drift_cm[$name]}
}

# The common-mode runs of each condition get folders of their own.
calibrate_at() {
    local pass
    cm=$vmid
    for pass in 1 2; do
        # shellcheck disable=SC2046
        simulate "drift_$1_common_mode$pass" vco.sp tran=$vco_length vctrl="$vmid" cm="$cm" $(bits 7)
        cm=$("$meas" mean "$work/drift_$1_common_mode$pass/wave.txt" --signal 'v(outp)' --from $vco_from --to $vco_length | value mean_v)
    done
}

# drift_run CODE VCTRL sets freq. The search and the curve after the move share their runs at VDD/2.
drift_run() {
    local key=${state}_code$1_$2
    if [ -z "${drift_freq[$key]:-}" ]; then
        drift_freq[$key]=$(oscillator "drift_$key" "$1" "$2")
    fi
    freq=${drift_freq[$key]}
}

drift_oscillator() {
    drift_run "$1" "$2"
    echo "$freq"
}

# at NAME: the conditions of the cold or the hot end
at() {
    if [ "$1" = cold ]; then condition cold -40 1.89; else condition hot 125 1.71; fi
}

# STARTING POINT
# The guess is made once at the corner's own temperature and supply and serves both ends. At -40 C
# and 1.89 V the bias stops Newton from scratch, but every run converges from this point.
drift_guess() {
    local run=$work/drift_guess
    mkdir -p "$run"
    ln -sf "$SIGNOFF_HEADER" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    ln -sf "$decks/vco_deck.spice" "$run/vco_deck.spice"
    echo ".param vctrl=$vmid cm=$vmid $(bits 7)" > "$run/run.spice"
    guess "$run" "$decks/vco.sp" cpu.txt
}

bench_drift() {
    local state code from to vctrl freq curve solved margin=10 lowest=1e9 highest=0 kvco key
    drift_guess
    for from in cold hot; do
        to=$([ $from = cold ] && echo hot || echo cold)

        # Code searched at one end
        at $from
        search drift_oscillator > "$work/drift_search_$from.txt"
        code=$(tail -n 1 "$work/drift_search_$from.txt")
        for key in "${!searched[@]}"; do
            drift_freq[${state}_code${key}_$vmid]=${searched[$key]}
        done

        # Tuning curve of that code at the other end
        at $to
        curve=$work/drift_${from}_to_$to.txt
        echo "# vctrl freq_hz" > "$curve"
        for vctrl in $vlow $(calc "$vlow+0.3") $vmid $(calc "$vhigh-0.3") $vhigh; do
            drift_run "$code" "$vctrl"
            echo "$vctrl $freq" >> "$curve"
        done
        sort -n -k1,1 -u -o "$curve" "$curve"
        solved=$("$meas" solve "$curve" --target 4e9)
        vctrl=$(echo "$solved" | value vctrl_v)
        kvco=$(calc "$(echo "$solved" | value kvco_hz_v)/1e6")
        echo "${from}_to_${to}_code = $code"
        echo "${from}_to_${to}_vctrl_v = $vctrl"
        echo "${from}_to_${to}_kvco_mhz_v = $kvco"
        margin=$(awk -v m="$margin" -v v="$vctrl" -v low="$vlow" -v high="$vhigh" \
            'BEGIN { a = v - low; b = high - v; x = a < b ? a : b; printf "%.6g", (x < m ? x : m) }')
        lowest=$(awk -v a="$lowest" -v b="$kvco" 'BEGIN { printf "%.6g", (b < a ? b : a) }')
        highest=$(awk -v a="$highest" -v b="$kvco" 'BEGIN { printf "%.6g", (b > a ? b : a) }')
    done
    echo "vctrl_margin_v = $margin"
    echo "kvco_min_mhz_v = $lowest"
    echo "kvco_max_mhz_v = $highest"
}
