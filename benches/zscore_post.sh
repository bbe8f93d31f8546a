#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

if [ $# -ge 1 ]; then
    mc_file=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    mc_file=$SIGNOFF_DIR/zscore_mc.txt
else
    echo "zscore_post: error: no Monte Carlo file given and SIGNOFF_DIR is not set" >&2
    exit 2
fi

if [ ! -f "$mc_file" ]; then
    echo "zscore_post: error: $mc_file line 0: no such file" >&2
    exit 1
fi

work=$(mktemp -d "${TMPDIR:-/tmp}/zscore_post.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT
trap 'exit 1' HUP INT TERM

iverilog -g2012 -o "$work/zscore_post.vvp" \
    "$root/model/sq_stats_pkg.sv" "$root/benches/zscore_post.sv" || exit 1

# vvp returns 1 from the program's $fatal on a bad file
vvp -n "$work/zscore_post.vvp" "+mc=$mc_file"
