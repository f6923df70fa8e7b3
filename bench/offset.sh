#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# offset.sh            pump pulse offset at every setting and level
# ---------------------------------------------------------------------------
set -euo pipefail

dir=$SIGNOFF_DIR
bench=$(dirname "${BASH_SOURCE[0]}")

# ---------------------------------------------------------------------------
# Pump bench
# ---------------------------------------------------------------------------
# The pump bench prints the offset in the middle of the window and the
# worst of the three levels. Its pulse logs are read again here for the
# offset at each level.

bash -e -o pipefail "$bench/pump.sh" | tee "$dir/pump.out"
eval "$(grep -E '^judge_(from|to)=[0-9]+$' "$bench/pump.sh")"

# ---------------------------------------------------------------------------
# Offset by level
# ---------------------------------------------------------------------------

python3 - "$dir" "$SIGNOFF_CSCALE" $(( judge_to - judge_from )) <<'PY'
import re
import sys

dir, cscale, cycles = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
cloop = 140e-15 * cscale


def fail(message):
    sys.exit(f"offset.sh: {message}")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


pump = figures(open(f"{dir}/pump.out").read())
worst = 0.0
for setting in range(4):
    names = (f"iup_s{setting}_ua", f"idn_s{setting}_ua")
    if not all(name in pump for name in names):
        fail(f"pump bench printed no mid-window current at setting {setting}")
    current = 0.5 * (pump[names[0]] + pump[names[1]]) * 1e-6
    for level in (30, 50, 70):
        log = f"{dir}/pump_pulse_s{setting}_v{level}.log"
        found = {name.lower(): value for name, value in figures(open(log).read()).items()}
        if "v_first" not in found or "v_last" not in found:
            fail(f"measures v_first and v_last missing in {log}")
        offset = (found["v_last"] - found["v_first"]) / cycles * cloop / current
        worst = max(worst, abs(offset))
        print(f"level_offset_s{setting}_v{level}_ps = {offset * 1e12:.3f}")
print(f"level_offset_worst_ps = {worst * 1e12:.3f}")
PY
