#!/bin/sh
# Sequencer benches in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
cd "$work" || exit 1

# Compiles and runs one bench, then checks that it ended with exactly one
# summary line. A bench that stops early prints no count, and that is an error.
run_bench() {
    bench=$1
    figure=$2

    if ! iverilog -g2012 -DBEHAVIOURAL_CELLS -o "$bench.vvp" \
        "$root/rtl/lna_sequencer.sv" "$root/tb/$bench.sv"; then
        echo "$bench: compile failed" >&2
        return 1
    fi

    vvp -n "$bench.vvp" > "$bench.log" 2>&1
    status=$?
    grep -v "^$figure = " "$bench.log"

    if [ $status -ne 0 ]; then
        echo "$bench: simulation failed with status $status" >&2
        return 1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$bench.log")" -ne 1 ]; then
        echo "$bench: no summary line for $figure" >&2
        return 1
    fi
    grep "^$figure = " "$bench.log"
}

run_bench lna_sequencer_tb failures || exit 1
run_bench lna_sequencer_reset_tb unknown_outputs || exit 1
