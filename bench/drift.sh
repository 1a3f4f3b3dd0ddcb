# TEMPERATURE AND SUPPLY DRIFT AFTER CALIBRATION
# The code is searched at one extreme of temperature and supply and kept while the chip moves to
# the other one, where VCTRL must still reach 4.0 GHz inside the window with Kvco in its range.
condition() {
    local name=$1 temp=$2
    vdd=$3
    vlow=0.4
    vmid=$(calc "$vdd/2")
    vhigh=$(calc "$vdd-0.4")
    header=$work/header_$name.spice
    sed -e "s/^\.temp .*/.temp $temp/" -e "s/^\.param vdd=.*/.param vdd=$vdd/" "$SIGNOFF_HEADER" > "$header"
    grep -q "^\.temp $temp\$" "$header" && grep -q "^\.param vdd=$vdd\$" "$header" \
        || fail "could not set $name conditions in the corner header"
    calibrate
}

drift_oscillator() { oscillator "drift_${state}_code$1_$2" "$1" "$2"; }

bench_drift() {
    local state code from to vctrl freq curve solved margin=10 lowest=1e9 highest=0 kvco
    for from in cold hot; do
        to=$([ $from = cold ] && echo hot || echo cold)

        state=$from
        if [ $from = cold ]; then condition cold -40 1.89; else condition hot 125 1.71; fi
        code=$(search drift_oscillator | tail -n 1)

        state=$to
        if [ $to = cold ]; then condition cold -40 1.89; else condition hot 125 1.71; fi
        curve=$work/drift_${from}_to_$to.txt
        echo "# vctrl freq_hz" > "$curve"
        for vctrl in $vlow $(calc "$vlow+0.3") $vmid $(calc "$vhigh-0.3") $vhigh; do
            freq=$(drift_oscillator "$code" "$vctrl")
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
            'BEGIN { a = v - low; b = high - v; x = a < b ? a : b; printf "%.6g", x < m ? x : m }')
        lowest=$(awk -v a="$lowest" -v b="$kvco" 'BEGIN { printf "%.6g", b < a ? b : a }')
        highest=$(awk -v a="$highest" -v b="$kvco" 'BEGIN { printf "%.6g", b > a ? b : a }')
    done
    echo "vctrl_margin_v = $margin"
    echo "kvco_min_mhz_v = $lowest"
    echo "kvco_max_mhz_v = $highest"
}

