#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# units.sh             directed Icarus benches of the logic
# ---------------------------------------------------------------------------
# Runs ctrl_tb (DLL controller), lane_tb (lane controller) and top_tb
# (registers and crossings of the top), prints their cases, then the summed
# failures and cases. It exits non-zero if a bench
# cannot be built or run, prints no counts, or counts a failure.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=$root/rtl

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "units: $tool not found" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

total_failures=0
total_cases=0

run_bench() {
    local bench=$1; shift
    local failures cases
    iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" "$@" "$root/bench/logic/$bench.sv" ||
        { echo "units: $bench build failed" >&2; exit 1; }
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" ||
        { cat "$work/$bench.log"; echo "units: $bench run failed" >&2; exit 1; }
    sed -e 's/^failures = /'"$bench"' failures = /' -e 's/^cases = /'"$bench"' cases = /' "$work/$bench.log"
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log")
    cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log")
    [ -n "$failures" ] && [ -n "$cases" ] || { echo "units: $bench printed no counts" >&2; exit 1; }
    total_failures=$((total_failures + failures))
    total_cases=$((total_cases + cases))
}

run_bench ctrl_tb "$rtl/kinphase_pkg.sv" "$rtl/kinphase_sync.sv" "$rtl/dll_ctrl.sv"
run_bench lane_tb "$rtl/kinphase_pkg.sv" "$rtl/lane_ctrl.sv"
run_bench top_tb "$rtl/kinphase_pkg.sv" "$rtl/kinphase_sync.sv" "$rtl/kinphase_xfer.sv" \
    "$rtl/dll_ctrl.sv" "$rtl/lane_ctrl.sv" "$rtl/kinphase_regs.sv" "$rtl/kinphase_logic.sv"

echo "failures = $total_failures"
echo "cases = $total_cases"
[ "$total_failures" -eq 0 ]
