#!/bin/sh
# Icarus reset test of ctrl (or of the source given as the argument): prints reset_unknown_bits and fails on any
# unknown output, a wrong reset value, or a build or run that does not finish
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
source=${1:-$root/rtl/ctrl.sv}
work=$(mktemp -d "${TMPDIR:-/tmp}/ctrl_reset.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -Wall -o "$work/reset.vvp" "$root/tb/reset_tb.sv" "$source" > "$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    echo "reset test: the testbench does not build" >&2
    exit 1
fi

if ! vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "reset test: the simulation did not finish" >&2
    exit 1
fi
cat "$work/run.log"

unknown=$(sed -n 's/^reset_unknown_bits = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
errors=$(sed -n 's/^reset_value_errors = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ -z "$unknown" ] || [ -z "$errors" ]; then
    echo "reset test: no summary in the simulation output" >&2
    exit 1
fi
[ "$unknown" -eq 0 ] && [ "$errors" -eq 0 ]
