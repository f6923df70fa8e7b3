#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ctrl.sh              directed Icarus testbench of the DLL controller
# ---------------------------------------------------------------------------
# Prints each case, then failures and cases. It exits non-zero if the bench
# cannot be built or run, prints no counts, or counts a failure.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "ctrl: $tool not found" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -s ctrl_tb -o "$work/ctrl.vvp" \
    "$root/rtl/kinphase_pkg.sv" "$root/rtl/kinphase_sync.sv" "$root/rtl/dll_ctrl.sv" \
    "$root/bench/logic/ctrl_tb.sv" || { echo "ctrl: build failed" >&2; exit 1; }
vvp -n "$work/ctrl.vvp" > "$work/ctrl.log" ||
    { cat "$work/ctrl.log"; echo "ctrl: run failed" >&2; exit 1; }

cat "$work/ctrl.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/ctrl.log")
grep -qE '^cases = [0-9]+$' "$work/ctrl.log" && [ -n "$failures" ] ||
    { echo "ctrl: no counts printed" >&2; exit 1; }
[ "$failures" -eq 0 ]
