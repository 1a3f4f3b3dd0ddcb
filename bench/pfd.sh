# PFD OVER THE TEMPERATURE AND SUPPLY RANGE
# The PFD with equal REF and FB at the corner's process and passives, at both ends of the
# temperature range and of the supply. Every REF and FB edge must start an UP and a DN pulse.

# pulses RUN SIGNAL [--falling]: edges of SIGNAL at VDD/2 after 1 ns, 0 when there is none
pulses() {
    local run=$1 signal=$2 text
    shift 2
    if text=$("$meas" edges "$work/$run/wave.txt" --signal "$signal" --level "$vmid" --from 1e-9 "$@" 2>&1); then
        grep -c '^edge = ' <<< "$text"
    elif grep -q 'no edge after' <<< "$text"; then
        echo 0
    else
        fail "cannot read $signal in $run: $text"
    fi
}

bench_pfd() {
    local temp supply run missing worst=0 ref fb up down
    for temp in -40 125; do
        for supply in 1.71 1.89; do
            run=pfd_$([ "$temp" = -40 ] && echo cold || echo hot)_${supply/./v}
            header_at "$run" "$temp" "$supply"
            vdd=$supply
            vmid=$(calc "$vdd/2")
            simulate "$run" pfd.sp tran=100e-9
            ref=$(pulses "$run" 'v(ref)')
            fb=$(pulses "$run" 'v(fb)')
            up=$(pulses "$run" 'v(upb)' --falling)
            down=$(pulses "$run" 'v(dn)')
            [ "$ref" -gt 0 ] && [ "$fb" -gt 0 ] || fail "no REF or FB edge in $run"
            missing=$(( ref > up ? ref - up : up - ref ))
            missing=$(( fb - down > missing ? fb - down : down - fb > missing ? down - fb : missing ))
            echo "$run: $ref REF edges, $up UP pulses, $fb FB edges, $down DN pulses" >&2
            if [ "$missing" -eq 0 ]; then
                "$meas" pfd "$work/$run/wave.txt" --up 'v(upb)' --up-low --down 'v(dn)' --level "$vmid" --from 9e-9 \
                    | sed -n "s/^\(reset_s\|skew_s\) = /${run}_\1 = /p"
            fi
            worst=$(( missing > worst ? missing : worst ))
        done
    done
    echo "missing_pulses = $worst"
    cpu_figures
}
