#!/bin/sh
# Usage: ctrl_check.sh RTL_DIR OUT_DIR [clean|fault]
set -eu

rtl=$1
out=$2
mode=${3:-clean}
mkdir -p "$out"

run() {
    name=$1
    shift
    iverilog -g2012 "$@" -o "$out/$name.vvp" -s ctrl_check tests/logic/ctrl_check.sv "$rtl"/*.sv
    vvp -n "$out/$name.vvp" > "$out/$name.log"
    failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/$name.log")
    if [ -z "$failures" ]; then
        echo "$name: no result in $out/$name.log" >&2
        exit 1
    fi
    grep -E '^(FAIL|cold_start_us|checks|failures)' "$out/$name.log" | sed "s/^/$name: /"
}

# SHORT AND FULL PARAMETERS
run short -P ctrl_check.WINDOW=512 -P ctrl_check.TARGET=128 -P ctrl_check.BIAS_WAIT=50
short_failures=$failures
run full
full_failures=$failures

# VERDICT
# A planted fault must be caught in lock, with REF running, in both runs.
if [ "$mode" = fault ]; then
    for name in short full; do
        if ! grep -q '^FAIL ref_lost low in lock with REF running' "$out/$name.log"; then
            echo "$name: fault not caught" >&2
            exit 1
        fi
    done
    echo "fault caught"
elif [ "$short_failures" -ne 0 ] || [ "$full_failures" -ne 0 ]; then
    exit 1
fi
