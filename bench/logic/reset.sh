#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# reset.sh             Icarus reset test of the logic
# ---------------------------------------------------------------------------
# reset.sh [RTL_DIR]: builds reset_tb.sv against the RTL in RTL_DIR (rtl/ by
# default) and prints unknown_outputs. It exits non-zero if the test cannot
# be built or run, prints no count, or counts an unknown output.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=${1:-$root/rtl}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done
[ -f "$rtl/kinphase_pkg.sv" ] || { echo "reset: no package in $rtl" >&2; exit 1; }

sources=("$rtl/kinphase_pkg.sv")
for file in "$rtl"/*.sv; do
    [ "$file" = "$rtl/kinphase_pkg.sv" ] || sources+=("$file")
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -s reset_tb -o "$work/reset.vvp" "${sources[@]}" "$root/bench/logic/reset_tb.sv" ||
    { echo "reset: build failed" >&2; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" ||
    { cat "$work/reset.log"; echo "reset: run failed" >&2; exit 1; }

cat "$work/reset.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$unknown" ] || { echo "reset: no unknown_outputs line" >&2; exit 1; }
[ "$unknown" -eq 0 ]
