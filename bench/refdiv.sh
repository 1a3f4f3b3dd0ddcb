# REFERENCE DIVIDER
# refdiv has no reset, so it starts from its operating point, and every reference period after the
# first is counted.
bench_refdiv() {
    local wave=$work/refdiv/wave.txt from=3e-9 length=166e-9 figures
    simulate refdiv refdiv.sp tran=$length step=10p
    figures=$("$meas" divide "$wave" --clock 'v(ref)' --out 'v(clk62)' --level "$vmid" --ratio 2 --from "$from")
    echo "$figures"
    echo "divide_errors = $(value errors <<< "$figures")"
    "$meas" clock "$wave" --signal 'v(clk62)' --level "$vmid" --from "$from" \
        | sed -n 's/^\(swing_v\|duty_pct\|edge_ps\) /clk62_\1 /p'
    "$meas" power "$wave" --vdd "$vdd" --from "$from" --to "$length" 'i(vdd_ref)=refdiv'
    cpu_figures
}
