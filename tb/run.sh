#!/bin/sh
# ============================================================================
# run.sh    Icarus runs of the sequencer benches
# ============================================================================
# Prints failures = N from the cocotb bench and reset_unknowns = N from the
# reset test. A bench that does not build or run prints no figure and makes
# the exit status non-zero. "check" (the default) also fails on a figure
# above 0. "figures" does not, because signoff takes a non-zero exit as a
# bench that could not run, and its rows must judge the figures themselves.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

mode=${1:-check}
case $mode in
    check|figures) ;;
    *) echo "usage: sh tb/run.sh [check|figures]" >&2; exit 2 ;;
esac

missing=0
failed=0

# ----------------------------------------------------------------------------
# Search bench around the loop model
# ----------------------------------------------------------------------------
# run_cocotb.py exits 1 on failed checks and 2 when it could not run
python3 "$here/run_cocotb.py"
case $? in
    0) ;;
    1) failed=1 ;;
    *) missing=1 ;;
esac

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
bench=tb_gw_reset
figure=reset_unknowns
rm -f "$work/$bench.log"
if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/rtl/gw_sequencer.sv" "$here/$bench.sv" \
    || ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
    missing=1
fi
grep -v "^$figure = " "$work/$bench.log" 2>/dev/null
value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$bench.log" 2>/dev/null | tail -n 1)
if [ -z "$value" ]; then
    echo "$bench gave no result; see $work/$bench.log" >&2
    missing=1
else
    echo "$figure = $value"
    [ "$value" -eq 0 ] || failed=1
fi

if [ "$missing" -ne 0 ]; then
    exit 1
fi
if [ "$mode" = check ] && [ "$failed" -ne 0 ]; then
    exit 1
fi
exit 0
