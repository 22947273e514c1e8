#!/bin/sh
# ==============================================================================
# run_selftest.sh  Sequencer testbench, reset test and judge test
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
out=${SIGNOFF_DIR:-$root/build/selftest}
mkdir -p "$out" || exit 1

# Figures are printed only once all three runs have reached their last lines, so
# a compile error, a crash or a hang exits non-zero with no figure.
run_bench() {
    bench=$1
    figure=$2
    log=$out/$bench.log

    if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/rtl" -I "$root/tb" -o "$out/$bench.vvp" \
            "$root/rtl/selftest_seq.sv" "$root/rtl/selftest_judge.sv" "$root/tb/$bench.sv" > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "error: $bench does not compile" >&2
        return 1
    fi

    if ! timeout 600 vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "error: $bench did not finish" >&2
        return 1
    fi

    if ! grep -q '\$finish called' "$log" || [ "$(grep -c -E "^$figure = [0-9]+\$" "$log")" != 1 ]; then
        tail -n 20 "$log" >&2
        echo "error: $bench ended without its $figure line" >&2
        return 1
    fi
}

run_bench selftest_tb failures || exit 1
run_bench selftest_reset_tb unknown_outputs || exit 1
run_bench selftest_judge_tb judge_failures || exit 1
grep -h -v '\$finish called' "$out/selftest_tb.log" "$out/selftest_reset_tb.log" "$out/selftest_judge_tb.log"
