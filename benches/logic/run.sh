#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work" || exit 1
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/sq_bist.XXXXXX") || exit 1
    trap 'rm -rf "$work"' EXIT
    trap 'exit 1' HUP INT TERM
fi

# SOURCES
sources=""
for source in model/sq_stats_pkg.sv model/sq_dpram32x8.sv rtl/sq_bist.sv \
              benches/logic/sq_memory_faults.sv benches/logic/sq_bist_tb.sv; do
    if [ ! -f "$root/$source" ]; then
        echo "logic bench: error: $root/$source: no such file" >&2
        exit 1
    fi
    sources="$sources $root/$source"
done

for tool in iverilog vvp; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "logic bench: error: $tool is not on PATH" >&2
        exit 1
    fi
done

# COMPILE AND RUN
# shellcheck disable=SC2086
iverilog -g2012 -s sq_bist_tb -o "$work/sq_bist_tb.vvp" $sources || exit 1

log=$work/sq_bist_tb.log
vvp -n "$work/sq_bist_tb.vvp" >"$log" 2>&1
status=$?

# FIGURES
# The bench's own lines come first and hold no "name = number" form, so the
# three figures are the only lines signoff reads.
names='failures|unknown_outputs|run_cycles'
grep -v -E "^($names) = " "$log"
if [ $status -ne 0 ]; then
    echo "logic bench: error: vvp exited with status $status" >&2
    exit 1
fi
for name in failures unknown_outputs run_cycles; do
    count=$(grep -c -E "^$name = [0-9]+\$" "$log")
    if [ "$count" -ne 1 ]; then
        echo "logic bench: error: $count lines of $name in $log" >&2
        exit 1
    fi
done
grep -E "^($names) = [0-9]+\$" "$log"
