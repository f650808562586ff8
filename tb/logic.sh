#!/bin/sh
# logic bench around the loop model and the Icarus reset test of ctrl, as one command bench; prints failures,
# cases and reset_unknown_bits
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/tb
log=$(mktemp "${TMPDIR:-/tmp}/ctrl_logic.XXXXXX") || exit 1
trap 'rm -f "$log"' EXIT

started=$(date +%s)

# a copy of the project (signoff's fault runs) carries a cache made for another source folder
if [ -f "$build/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$root/tb" "$build/CMakeCache.txt"; then
    rm -rf "$build"
fi

if ! { cmake -S "$root/tb" -B "$build" -DCMAKE_BUILD_TYPE=Release && cmake --build "$build" --target logic_bench -j2; } \
        > "$log" 2>&1; then
    cat "$log" >&2
    echo "logic bench: the build failed" >&2
    exit 1
fi

status=0
"$build/logic_bench" || status=1
sh "$root/tb/reset.sh" || status=1

# wall and CPU seconds of the bench, its build and simulators included
echo "bench_wall_s = $(( $(date +%s) - started ))"
times > "$log"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
    END { printf "bench_cpu_s = %.0f\n", total }' "$log"
exit $status
