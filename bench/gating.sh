# PUMP GATING
# VCTRL averaged over one reference period at the end of each part of the gating run, against the
# period before the part began. The pump is stopped by EN and then by HOLD while the PFD runs, then runs.
bench_gating() {
    local wave=$work/gating/wave.txt part start before after
    simulate gating gating.sp tran=120e-9 step=10p
    for part in "stopped_enable_mv 0 40e-9" "stopped_hold_mv 40e-9 80e-9" "running_mv 80e-9 120e-9"; do
        set -- $part
        start=$2
        [ "$start" != 0 ] || start=8e-9
        before=$("$meas" mean "$wave" --signal 'v(vctrl)' --from "$(calc "$start-8e-9")" --to "$start" | value mean_v)
        after=$("$meas" mean "$wave" --signal 'v(vctrl)' --from "$(calc "$3-8e-9")" --to "$3" | value mean_v)
        echo "$1 = $(calc "($after-$before)*1e3")"
    done
    cpu_figures
}
