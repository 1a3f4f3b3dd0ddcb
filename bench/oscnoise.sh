# OSCILLATOR PHASE NOISE
# ngspice has no periodic noise analysis, so this is an estimate: the ISF from charge kicks in a
# transient, and the noise current into the held tank at points of the cycle from .noise.

kick_count=20
kick_charge=12e-15
kick_first=5e-9
# Nine cycles let the amplitude recover, and 0.085 of a cycle more steps the phase, so the kicks cover
# 1.7 cycles and a period off by 0.3 % still leaves no gap. The runs oscillate near 4.008 GHz, as trap
# at 1.25 ps runs the tank a little faster than at 5 ps.
kick_spacing=2.2667e-9
bias_count=16
# Half a microampere in the reference diode moves the tail current by about 15 uA.
push_current=0.5e-6
# Tank, tail, varactor gates and buffer inputs set the bias of every device whose noise reaches the tank.
bias_nodes=(outp outn xvco.tail xvco.gate1_p xvco.gate1_n xvco.gate2_p xvco.gate2_n xvco.gate3_p xvco.gate3_n
    xvcobuf.in_p xvcobuf.in_n)
bias_sources=(vtank_p vtank_n vfeed_tail vfeed_gate1_p vfeed_gate1_n vfeed_gate2_p vfeed_gate2_n vfeed_gate3_p
    vfeed_gate3_n vfeed_in_p vfeed_in_n)
# Devices that reach the tank through the tail current or a pair device, with the probe in their place
noise_probes=(tail n1 n2 p1 p2)
noise_paths=(m.xvco.xtail.=tail m.xvco.xreference.=tail m.xvco.xpass=tail m.xvco.xoff.=tail m.xvco.xen=tail r.xvco.xfilter.=tail
    m.xbias.=tail q.xbias.=tail r.xbias.=tail m.xmpump.=tail m.xvco.xn1.=n1 m.xvco.xn2.=n2 m.xvco.xp1.=p1
    m.xvco.xp2.=p2)

# tuned_vctrl CODE: the control voltage at which the tuning table gives 4.0 GHz for CODE
tuned_vctrl() {
    local rows=$work/tuned_code$1.txt
    awk -v code="$1" '!/^#/ && $1 == code { print $2, $3 }' "$work/tables/tuning.txt" > "$rows"
    "$meas" solve "$rows" --target 4e9 | value vctrl_v
}

# kicks RUN CHARGE: the kick list and its current source, the same steps for every charge
kicks() {
    local run=$work/$1
    mkdir -p "$run"
    awk -v count=$kick_count -v first=$kick_first -v spacing=$kick_spacing -v charge="$2" \
        'BEGIN { for (k = 0; k < count; k++) printf "%.6e %s\n", first + k * spacing, charge }' > "$run/kicks.txt"
    awk -v charge="$2" '
        BEGIN { edge = 1e-12; flat = 2e-12; peak = charge / (edge + flat); print "Ikick outn kick pwl(0 0" }
        { printf "+ %.6e 0 %.6e %.6g %.6e %.6g %.6e 0\n", $1 - flat / 2 - edge, $1 - flat / 2, peak, $1 + flat / 2, peak,
              $1 + flat / 2 + edge }
        END { print "+ )"; print "Vkick kick outp 0" }' "$run/kicks.txt" > "$run/kicks.spice"
}

# bias_noise RUN POINTS: .noise of the held tank at every bias point, and of the coil
bias_noise() {
    local run=$work/$1 points=$2
    mkdir -p "$run"
    ln -sf "$header" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    # The copies expose internal nodes as ports and leave the devices as they are.
    awk '
        /^\.subckt vco / { copy = 1; $2 = "vco_held"; $0 = $0 " tail gate1_p gate1_n gate2_p gate2_n gate3_p gate3_n" }
        /^\.subckt vcobuf / { copy = 1; $2 = "vcobuf_held"; $0 = $0 " in_p in_n" }
        copy && /^\.ends/ { print ".ends"; copy = 0; next }
        copy { print }' "$SIGNOFF_NETLIST" > "$run/held.spice"
    [ "$(grep -c '^\.subckt' "$run/held.spice")" -eq 2 ] || fail "no vco or vcobuf in $SIGNOFF_NETLIST"
    echo ".param vctrl=$vctrl cm=$cm $(bits "$code")" > "$run/run.spice"
    # The operating point of the vco deck is the guess for the bias, oscillator and buffer nodes. Without
    # it, Newton at ff falls back to a transient operating point at most points of the cycle.
    grep -E '^\.nodeset v\((xbias|xvco|xvcobuf)\.|^\.nodeset v\((ibvco|ibcp)\)' "$work/nodeset_vco.spice" \
        | grep -Ev 'v\(xvcobuf\.in_[pn]\)' > "$run/nodeset.spice" || fail "no guess for $run in $work/nodeset_vco.spice"

    # Per point: all noise from 1 kHz to 10 GHz, each device's from 10 kHz to 1 MHz, and the probes at 100 kHz
    awk -v sources="${bias_sources[*]}" -v probes="${noise_probes[*]}" '
        function noise(output, sweep, file, vectors) {
            # The spectra are in the plot before the integrated noise.
            printf "noise %s vnoise_in %s\nsetplot previous\nwrdata %s %s\n", output, sweep, file, vectors
        }
        BEGIN {
            count = split(sources, source, " ")
            split(probes, probe, " ")
            print ".control"; print "set wr_singlescale"; print "set wr_vecnames"; print "set numdgt=8"
            noise("v(coil_sense)", "dec 10 1e3 1e10", "coil.txt", "onoise_spectrum")
        }
        /^#/ { next }
        {
            if (NF != count + 1) { print "bad bias row: " $0 > "/dev/stderr"; exit 1 }
            for (k = 1; k <= count; k++) printf "alter %s dc = %s\n", source[k], $(k + 1)
            name = sprintf("point%02d", point++)
            noise("v(sense)", "dec 10 1e3 1e10", name ".txt", "onoise_spectrum")
            noise("v(sense)", "dec 5 1e4 1e6 1", name "_devices.txt", "all")
            for (k in probe) {
                printf "alter @itest_%s[acmag] = 1\nac lin 1 1e5 1e5\nlet h = real(v(sense))\n", probe[k]
                printf "wrdata %s_%s.txt h\nalter @itest_%s[acmag] = 0\n", name, probe[k], probe[k]
            }
        }
        END { print ".endc" }' "$points" > "$run/points.spice" || fail "bad bias points in $points"
    rm -f "$run"/point*.txt "$run/coil.txt"

    ngspice_in "$run" "$decks/oscnoise_bias.sp" ngspice.log cpu.txt || fail "ngspice failed in $run (see ngspice.log)"
    if grep -Eiq '^(error|fatal)|error:|warning: noise|simulation\(s\) aborted|could not find a valid modelname|unable to open|singular|transient op' \
        "$run/ngspice.log"; then
        fail "ngspice reported an error in $run: $(grep -Eim1 '^(error|fatal)|error:|warning: noise|aborted|modelname|unable|singular|transient op' "$run/ngspice.log")"
    fi
    [ "$(ls "$run"/point??.txt 2>/dev/null | wc -l)" -eq "$bias_count" ] || fail "run $run wrote too few spectra"
    [ -s "$run/coil.txt" ] || fail "run $run wrote no coil spectrum"
}

# oscillator_noise CODE VCTRL: L at 1 MHz and the flicker corner of the free-running oscillator at
# CODE and VCTRL, written into $work/tables/noise.txt
oscillator_noise() {
    local code=$1 vctrl=$2 tables=$work/tables
    [ -n "$cm" ] || fail "the oscillator common mode is not calibrated"
    local stop
    stop=$(calc "$kick_first+$kick_count*$kick_spacing")

    # CHARGE KICKS
    # The reference run has its kicks at zero, so it takes the same steps, and the difference of the
    # two runs holds the phase of the kicks alone.
    cp "$work/nodeset_vco.spice" "$work/nodeset_oscnoise.spice"
    kicks isf_kicked "$kick_charge"
    kicks isf_reference 0
    local run jobs=()
    for run in isf_kicked isf_reference; do
        # shellcheck disable=SC2046
        simulate "$run" oscnoise.sp tran="$stop" step=1.25p vctrl="$vctrl" cm="$cm" $(bits "$code") &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a kick run failed"
    done
    local isf
    isf=$("$meas" isf --kicked "$work/isf_kicked/wave.txt" --reference "$work/isf_reference/wave.txt" \
        --plus 'v(outp)' --minus 'v(outn)' --current 'i(vkick)' --kicks "$work/isf_kicked/kicks.txt" \
        --table "$work/isf_kicked/isf.txt")
    echo "$isf" > "$work/isf_kicked/isf_figures.txt"

    # NOISE AT THE BIAS POINTS
    # One cycle in the middle of the reference run
    local node nodes=()
    for node in "${bias_nodes[@]}"; do
        nodes+=(--node "v($node)")
    done
    "$meas" points "$work/isf_reference/wave.txt" --plus 'v(outp)' --minus 'v(outn)' --from "$(calc "$stop/2")" \
        --count $bias_count "${nodes[@]}" > "$work/isf_reference/points.txt"
    bias_noise bias_noise "$work/isf_reference/points.txt"

    # PULL BY THE TAIL CURRENT
    # The tail current also moves the tank's capacitance through the pair's bias, which the ISF does not see.
    cp "$work/nodeset_vco.spice" "$work/nodeset_oscnoise_push.spice"
    jobs=()
    for run in "push_plus $push_current" "push_minus -$push_current"; do
        set -- $run
        # shellcheck disable=SC2046
        simulate "$1" oscnoise_push.sp tran=14e-9 vctrl="$vctrl" cm="$cm" iextra="$2" $(bits "$code") &
        jobs+=($!)
    done
    for run in "${jobs[@]}"; do
        wait "$run" || fail "a tail step run failed"
    done
    local freq_plus freq_minus supply_plus supply_minus pushing
    pulled() { "$meas" freq "$work/$1/wave.txt" --signal 'v(outp)' --minus 'v(outn)' --from 7e-9 | value freq_hz; }
    supplied() { "$meas" mean "$work/$1/wave.txt" --signal 'i(vdd)' --from 7e-9 --to 14e-9 | value mean_v; }
    freq_plus=$(pulled push_plus)
    freq_minus=$(pulled push_minus)
    supply_plus=$(supplied push_plus)
    supply_minus=$(supplied push_minus)
    # The supply delivers the tail current, so its current grows more negative with it.
    pushing=$(calc "(($freq_plus)-($freq_minus))/(($supply_minus)-($supply_plus))")

    # PHASE NOISE
    local temperature point points=()
    temperature=$(awk '$1 == ".temp" { print $2; found = 1 } END { exit !found }' "$header") \
        || fail "no .temp in $header"
    for point in "$work"/bias_noise/point??.txt; do
        points+=(--point "${point%.txt}")
    done
    for point in "${noise_paths[@]}"; do
        points+=(--path "$point")
    done
    local noise
    noise=$("$meas" phasenoise --isf "$work/isf_kicked/isf.txt" --coil "$work/bias_noise/coil.txt" "${points[@]}" \
        --freq "$(value freq_hz <<< "$isf")" --qmax "$(value qmax_c <<< "$isf")" --swing "$(value swing_v <<< "$isf")" \
        --temperature "$temperature" --pushing "$pushing")

    {
        if [ -f "$tables/noise.txt" ]; then
            grep -Ev '^(info_)?vco_' "$tables/noise.txt" || true
        fi
        echo "$noise"
        for name in freq_hz swing_v tank_c_f tank_c_spread_pct kicks recovery_pct; do
            echo "info_vco_$name = $(value "$name" <<< "$isf")"
        done
        echo "info_vco_push_tail_ua = $(calc "(($supply_minus)-($supply_plus))*1e6")"
    } > "$tables/noise.txt.new"
    mv "$tables/noise.txt.new" "$tables/noise.txt"
    grep -E '^(info_)?vco_' "$tables/noise.txt"
}
