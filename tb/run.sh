#!/bin/sh
# ============================================================================
# run.sh    Icarus runs of the sequencer benches
# ============================================================================
# With no argument both benches run. "reset" runs the reset test alone, which
# is the form signoff's logic bench takes.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"
which=${1:-all}

status=0

# Compile and run one bench, then print its figure. A bench that does not
# build, or prints no figure, counts as one failure.
run_bench() {
    bench=$1
    figure=$2
    if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" \
            "$root/rtl/gw_sequencer.sv" "$here/$bench.sv" \
        || ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        status=1
    fi
    grep -v "^$figure = " "$work/$bench.log" 2>/dev/null
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$bench.log" 2>/dev/null | tail -n 1)
    if [ -z "$value" ]; then
        echo "$bench gave no result" >&2
        value=1
    fi
    echo "$figure = $value"
    [ "$value" -eq 0 ] || status=1
}

if [ "$which" = all ]; then
    run_bench tb_gw_sequencer failures
fi
run_bench tb_gw_reset reset_unknowns

exit $status
