# PUMP, FILTER, DIVIDER AND CLOCK PATH NOISE
# The loop's noise sources other than the oscillator, for the jitter estimate. They go to
# $work/tables/noise.txt and $work/tables/filter_noise.txt.

# noise_run RUN DECK: runs a deck whose run.spice the caller has written in RUN
noise_run() {
    local run=$work/$1 deck=$decks/$2
    ln -sf "$header" "$run/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$run/cells.spice"
    ln -sf "$root/spice/clkgen.spice" "$run/clkgen.spice"
    ngspice_in "$run" "$deck" ngspice.log cpu.txt || fail "ngspice failed in $run (see ngspice.log)"
    if grep -Eiq '^(error|fatal)|error:|simulation\(s\) aborted|could not find a valid modelname|unable to open|singular' "$run/ngspice.log"; then
        fail "ngspice reported an error in $run: $(grep -Eim1 '^(error|fatal)|error:|aborted|modelname|unable|singular' "$run/ngspice.log")"
    fi
    if grep -q "Transient op started" "$run/ngspice.log"; then
        fail "run $run found an operating point only by a short transient"
    fi
}

# EDGE PATH STAGES
# group name output edge inputs: each stage of the paths, its output node, the direction of the timed edge
# there, and its inputs at their levels after the edge (1 for VDD). The divider path runs from the tank
# to FB and through the PFD's down half to DN, and the REF edge through the up half to UPB. The clock
# path runs from the tank to the rising edge of lane 0's I output.
edge_stages() {
    cat <<'EOF'
vcobuf divider_first xvcobuf.pre_first falling xvcobuf.pre_in=1
vcobuf divider_second xvcobuf.pre_second rising xvcobuf.pre_first=0
vcobuf divider_third xvcobuf.pre_third falling xvcobuf.pre_second=1
vcobuf divider_driver ckpre rising xvcobuf.pre_third=0
vcobuf prescaler_state xprescaler.state_two_bar falling ckpre=1 xprescaler.middle_two=1
vcobuf prescaler_inverter xprescaler.state_two rising xprescaler.state_two_bar=0
vcobuf prescaler_buffer xprescaler.out_bar falling xprescaler.state_two=1
vcobuf prescaler_output pre rising xprescaler.out_bar=0
counters counters_clock xcounters.clock_bar falling pre=1
counters counters_branch xcounters.clock_feedback rising xcounters.clock_bar=0
counters counters_flop xcounters.feedback_bar falling xcounters.clock_feedback=1 xcounters.xfbflop.middle=1
counters counters_drive xcounters.feedback_drive rising xcounters.feedback_bar=0
counters counters_gate xcounters.feedback_gated_bar falling xcounters.feedback_drive=1
counters counters_output fb rising xcounters.feedback_gated_bar=0
pfd down_capture xpfd.dn_set_n falling fb=1 xpfd.dn_armed=1 xpfd.xdn.set_keep=1
pfd down_buffer xpfd.xdn.state rising xpfd.dn_set_n=0
pfd down_inverter xpfd.xdn.state_n falling xpfd.xdn.state=1
pfd down_pass xpfd.xdn.to_out falling xpfd.xdn.state_n=0
pfd down_output dn rising xpfd.xdn.to_out=0
pfd up_capture xpfd.up_set_n falling ref=1 xpfd.up_armed=1 xpfd.xup.set_keep=1
pfd up_buffer xpfd.xup.state rising xpfd.up_set_n=0
pfd up_inverter xpfd.xup.state_n falling xpfd.xup.state=1
pfd up_split xpfd.xup.to_outb rising xpfd.xup.state_n=0
pfd up_output upb falling xpfd.xup.to_outb=1
vcobuf clock_first xvcobuf.first_n rising xvcobuf.in_n=0
vcobuf clock_second xvcobuf.second_n falling xvcobuf.first_n=1
vcobuf clock_third xvcobuf.third_n rising xvcobuf.second_n=0
vcobuf clock_driver ckn falling xvcobuf.third_n=1
clock clock_latch xclkgen.xqdiv.master_p rising ckn=0 ckp=1 xclkgen.xqdiv.slave_p=0 xclkgen.xqdiv.slave_n=1 xclkgen.xqdiv.master_n=0
clock clock_predriver xclkgen.xqdiv.xdriver_i_mid falling xclkgen.xqdiv.master_p=1
clock clock_phase xclkgen.phase_i rising xclkgen.xqdiv.xdriver_i_mid=0
clock clock_lane_input xclkgen.xlane0.xchain_i_middle falling xclkgen.phase_i=1
clock clock_lane_output li0 rising xclkgen.xlane0.xchain_i_middle=0
EOF
}

# Nodes off the edge path that each group holds, so that no latch or dynamic stage is left to
# oscillate or float at DC: the qdiv latches, the other side of vcobuf and the prescaler clock and
# states in the vcobuf group, the shared clock branch and every flop output in the counters group. A
# stage that drives or holds one of them lets it go. With the count flops left floating, two operating
# points at ff were found only by a transient. The other side of vcobuf, left at its own trip point, amplifies its
# noise onto CKN through qdiv, which showed as a 700 MHz peak in the noise of CKN at ff.
quiet_nodes() {
    case $1 in
        vcobuf) echo "xqdiv.slave_p=1 xqdiv.slave_n=0 xqdiv.master_p=1 xqdiv.master_n=0 xvcobuf.in_p=1 ckpre=0 xprescaler.state_one=1 xprescaler.state_two_bar=1 xprescaler.state_three=1" ;;
        counters)
            echo "xcounters.clock=0 xcounters.feedback_bar=1 xcounters.reset_sync_bar=0 xcounters.copy_bar=1"
            echo "xcounters.program_bar0=1 xcounters.program_bar1=1 xcounters.program_bar2=1 xcounters.program_bar3=1"
            echo "xcounters.swallow_bar0=1 xcounters.swallow_bar1=1 xcounters.swallow_bar2=1"
            echo "xcounters.cycle_bar0=1 xcounters.cycle_bar1=1 xcounters.cycle_bar2=1"
            echo "xpfd.up_set_n=1 xpfd.dn_set_n=1 xpfd.up_armed=1 xpfd.dn_armed=1 xpfd.reset=0"
            ;;
        *) echo "" ;;
    esac
}

# group_run GROUP: every stage of GROUP in one run of stagenoise.sp, each with its own inputs held and
# its output joined to the probe, by resistors switched between 1 mohm and 1 Pohm. RUN/STAGE.txt holds
# each stage's noise.
group_run() {
    local group=$1 run=stages_$1 name output edge inputs pair node index=0 quiet
    mkdir -p "$work/$run"
    quiet=$(quiet_nodes "$group")
    {
        echo "* parameters of this run"
        echo ".param offset=$offset"
        echo "xgroup noise_$group"
        for pair in $quiet; do
            node=${pair%%=*}
            echo "Vquiet_${node//./_} quiet_${node//./_} 0 {vdd*${pair#*=}}"
            echo "Rquiet_${node//./_} quiet_${node//./_} xgroup.$node 1m"
        done
        while read -r _ name output edge inputs; do
            echo "Rjoin_$name xgroup.$output probe 1e15"
            for pair in $inputs; do
                index=$((index + 1))
                echo "Vinput$index input$index 0 {vdd*${pair#*=}}"
                echo "Rinput$index input$index xgroup.${pair%%=*} 1e15"
            done
        done < <(edge_stages | awk -v group="$group" '$1 == group')

        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "set numdgt=10"
        index=0
        while read -r _ name output edge inputs; do
            local switched=()
            for pair in $inputs; do
                index=$((index + 1))
                switched+=("rinput$index")
            done
            for pair in $quiet; do
                node=${pair%%=*}
                if [ "$node" = "$output" ] || [[ " $inputs " == *" $node="* ]]; then
                    switched+=("rquiet_${node//./_}")
                fi
            done
            echo "alter rjoin_$name = 1m"
            for node in "${switched[@]}"; do
                case $node in
                    rinput*) echo "alter $node = 1m" ;;
                    *) echo "alter $node = 1e15" ;;
                esac
            done
            echo "noise v(probe) iprobe dec 10 1e6 1e11"
            echo "setplot previous"
            echo "wrdata $name.txt inoise_spectrum onoise_spectrum"
            echo "alter rjoin_$name = 1e15"
            for node in "${switched[@]}"; do
                case $node in
                    rinput*) echo "alter $node = 1e15" ;;
                    *) echo "alter $node = 1m" ;;
                esac
            done
        done < <(edge_stages | awk -v group="$group" '$1 == group')
        echo ".endc"
    } > "$work/$run/run.spice"
    noise_run "$run" stagenoise.sp
}

loop_noise() {
    local cport=$1 code=$2 tables=$work/tables figures

    # PUMP
    # Both currents on, the noise current at VCP held at VDD/2. The white level and flicker corner are
    # fitted from 10 kHz, where the jitter band starts, to 10 MHz, five times the loop bandwidth. Both
    # currents flow for the PFD's reset pulse, as the model takes it. The info figures give the same for
    # the pulsed output, in which most of this noise, slower than the pulse, counts at d^2 and not d.
    local on pump
    on=$(value reset_s < "$tables/loop.txt")
    mkdir -p "$work/pump_noise"
    echo "* parameters of this run" > "$work/pump_noise/run.spice"
    noise_run pump_noise pumpnoise.sp
    pump=$("$meas" pumpnoise "$work/pump_noise/wave.txt" --column inoise_spectrum --from 1e4 --to 1e7 \
        --on "$on" --fref 125e6)

    # FILTER
    mkdir -p "$work/filter_noise"
    printf '* parameters of this run\n.param cport=%s\n' "$cport" > "$work/filter_noise/run.spice"
    noise_run filter_noise lpfnoise.sp
    {
        echo "# noise PSD at VCTRL from the loop filter's resistors (V^2/Hz), lpf alone with the oscillator port, $SIGNOFF_CORNER"
        "$meas" density "$work/filter_noise/wave.txt" --column onoise_spectrum --from 1e3 --to 1e9 --per-decade 20
    } > "$tables/filter_noise.txt"

    # EDGE PATHS
    # vcobuf is driven by the swing of the searched code's tuning run at VDD/2, at 4.0 GHz. REF comes
    # near the first FB edge.
    local tank=$work/tuning_code${code}_$vmid/wave.txt offset amplitude
    [ -s "$tank" ] || fail "no tuning run $tank for the tank swing"
    offset=$("$meas" mean "$tank" --signal 'v(outp)' --from "$vco_from" --to "$vco_length" | value mean_v)
    amplitude=$(calc "$("$meas" clock "$tank" --signal 'v(outp)' --level "$offset" --from "$vco_from" | value swing_v)/2")
    simulate edge_noise edgenoise.sp tran=5e-9 freq=4e9 amplitude="$amplitude" offset="$offset" treset=0.3e-9 \
        tref=2.85e-9
    local group
    for group in vcobuf counters pfd clock; do
        group_run "$group"
    done

    # The clock path's edges are taken from 3 ns, after qdiv at ss has left its start.
    local path stages from
    for path in divider clock; do
        from=1e-9
        [ "$path" = divider ] || from=3e-9
        stages=()
        while read -r group name output edge _; do
            stages+=(--stage "$name,$work/stages_$group/$name.txt,v($output),$edge")
        done < <(edge_stages | awk -v path="$path" '
            path == "clock" && $2 ~ /^clock_/ { print; next }
            path == "divider" && $2 !~ /^clock_/ { print }')
        "$meas" edgenoise "$work/edge_noise/wave.txt" --vdd "$vdd" --from "$from" --to 5e-9 --band-from 1e8 \
            --band-to 1e10 "${stages[@]}" > "$work/edge_noise/$path.txt"
    done

    # TABLE
    # Most of the pump's on-state noise is slower than its 250 to 300 ps pulses, so the pulsed output
    # carries it at duty squared. The model takes the level and corner that give that output through
    # the duty, and the plain on-state fit stays as information.
    {
        echo "pump_noise_a2_hz = $(value sampled_a2_hz <<< "$pump")"
        echo "pump_flicker_corner_hz = $(value sampled_corner_hz <<< "$pump")"
        echo "pump_on_s = $on"
        echo "divider_jitter_s = $(value edge_jitter_s < "$work/edge_noise/divider.txt")"
        echo "clockpath_jitter_s = $(value edge_jitter_s < "$work/edge_noise/clock.txt")"
        echo "info_pump_fit_error_pct = $(value fit_error_pct <<< "$pump")"
        echo "info_pump_on_a2_hz = $(value pump_noise_a2_hz <<< "$pump")"
        echo "info_pump_on_corner_hz = $(value pump_flicker_corner_hz <<< "$pump")"
    } > "$work/loop_noise.txt"
    cat "$work/loop_noise.txt" >> "$tables/noise.txt"
    cat "$work/loop_noise.txt"
}
