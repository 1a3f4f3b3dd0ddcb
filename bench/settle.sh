# SETTLING RUN
# Transistor bias, pfd, cp and lpf around an oscillator and divider fitted to this corner's vco deck.
bench_settle() {
    local code curve=$work/curve.txt vctrl freq
    calibrate
    code=$(search bank_oscillator | tail -n 1)
    echo "# vctrl freq_hz" > "$curve"
    for vctrl in $vlow $(calc "$vlow+0.2") $(calc "$vlow+0.4") $vmid $(calc "$vlow+0.6") $(calc "$vlow+0.8") $vhigh; do
        freq=$(oscillator "curve_code${code}_$vctrl" "$code" "$vctrl")
        echo "$vctrl $freq" >> "$curve"
    done
    sort -n -k1,1 -u -o "$curve" "$curve"

    local solved kvco
    solved=$("$meas" solve "$curve" --target 4e9)
    kvco=$(echo "$solved" | value kvco_hz_v)

    # The oscillator is a phase integrator against 4.0 GHz, so its state stays small over 20 us.
    mkdir -p "$work/settle"
    awk -v vdd="$vdd" 'BEGIN { n = 0 } !/^#/ { v[n] = $1; f[n] = $2; n++ }
        END {
            printf "Bphase 0 phase i = 1e-9*pwl(v(vctrl)"
            printf ", %.6g, %.9g", 0, f[0] - v[0] * (f[1] - f[0]) / (v[1] - v[0]) - 4e9
            for (k = 0; k < n; k++) printf ", %.6g, %.9g", v[k], f[k] - 4e9
            printf ", %.6g, %.9g)\n", vdd, f[n-1] + (vdd - v[n-1]) * (f[n-1] - f[n-2]) / (v[n-1] - v[n-2]) - 4e9
        }' "$curve" > "$work/settle/oscillator.spice"
    # The settling run feeds no other run and holds no tank, so its step is left to the error
    # control of the pump edges.
    simulate settle settle.sp tran=20e-6 step=1n vstart="$vmid" cport=0.47p
    "$meas" settle "$work/settle/wave.txt" --ref 'v(ref)' --fb 'v(fb)' --level "$vmid" --vctrl 'v(vctrl)' \
        --fref 125e6 --kvco "$kvco" --window 2e-6 --band 20e-12
    echo "code = $code"
}
