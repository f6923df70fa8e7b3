#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# lint.sh              Verilator, Icarus and Yosys checks of the logic
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

# package first, then every other file once
sources=(rtl/kinphase_pkg.sv)
for file in rtl/*.sv; do
    [ "$file" = rtl/kinphase_pkg.sv ] || sources+=("$file")
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export TMPDIR=/tmp

for tool in verilator iverilog yosys; do
    command -v "$tool" > /dev/null || { echo "lint: $tool not found" >&2; exit 1; }
done

failed=0

# ---------------------------------------------------------------------------
# Verilator
# ---------------------------------------------------------------------------
if verilator --lint-only -Wall --top-module kinphase_logic "${sources[@]}" > "$work/verilator.log" 2>&1 &&
   ! grep -qE '^%(Warning|Error)' "$work/verilator.log"; then
    echo "verilator: clean"
else
    cat "$work/verilator.log"
    echo "verilator: FAILED"
    failed=1
fi

# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------
# Icarus prints its "sorry" limitations as plain messages and exits 0, so any
# output at all counts as a failure.
if iverilog -g2012 -Wall -s kinphase_logic -o "$work/logic.vvp" "${sources[@]}" > "$work/iverilog.log" 2>&1 &&
   [ ! -s "$work/iverilog.log" ]; then
    echo "iverilog: clean"
else
    cat "$work/iverilog.log"
    echo "iverilog: FAILED"
    failed=1
fi

# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------
# Accepted warning, with its reason:
#   ABC "The network is combinational": printed by the scorr step of ABC's
#   own script when a partition handed to it holds no flops; nothing is lost.
accepted='ABC: Warning: The network is combinational'

if yosys -q -l "$work/yosys.log" \
        -p "read_slang ${sources[*]}; hierarchy -check -top kinphase_logic; synth -top kinphase_logic; check -assert" \
        > /dev/null 2>&1; then
    if grep -i 'warning' "$work/yosys.log" | grep -v -F "$accepted" | grep -v 'Build succeeded: 0 errors, 0 warnings' > "$work/yosys.warnings"; then
        cat "$work/yosys.warnings"
        echo "yosys: FAILED on warnings"
        failed=1
    else
        echo "yosys: clean"
    fi
else
    tail -n 30 "$work/yosys.log"
    echo "yosys: FAILED"
    failed=1
fi

exit "$failed"
