# CONTROL LOGIC AROUND THE LOOP MODEL
# The cases run on the corner tables that make model-tables keeps in tests/cases/model (schematic
# block runs of the model bench at tt, ss and ff).
bench_logic() {
    local model=$root/build/sokmodel tables=$root/tests/cases/model figures
    [ -x "$model" ] || fail "no loop model at $model; run make first"
    echo "logic bench on the tables in $tables" >&2

    figures=$("$model" logic --cases "$tables" 2> "$work/logic_bench.log") \
        || fail "the logic bench could not run: $(tail -n 1 "$work/logic_bench.log")"
    cat "$work/logic_bench.log" >&2
    echo "failures = $(echo "$figures" | value failures)"
    echo "cases = $(echo "$figures" | value cases)"

    make -s -C "$root" reset-test LOGIC="$work/reset" > "$work/reset_test.log" 2>&1 \
        || fail "the reset test could not run (see $work/reset_test.log)"
    echo "unknown_outputs = $(value unknown_outputs < "$work/reset_test.log")"
}
