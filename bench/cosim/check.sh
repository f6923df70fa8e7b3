#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check.sh             DLL controller clocked by the transistor divider
# ---------------------------------------------------------------------------
# Run by hand: bench/run.sh cosim/check CORNER
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../simulate.sh"
source "$here/../package.sh"

root=$(cd "$here/../.." && pwd)
dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz into clk_div8, whose q2 clocks the controller every 2.5 ns. The
# controller starts at band 0 through the override with a window of four
# readings. The comparator sources play what vctrl would do: the fast end
# under each preset, past the lock window's slow threshold in band 0, and
# inside the lock window in band 1. Each level changes half a controller
# cycle away from the comparators' own clock edge. The sampler reads 0 and
# 1 throughout.

period=312.5e-12
edge=20e-12
t_first=100e-12
window_log2=2
window=$((1 << window_log2))

preset_cycles=$(package_constant PRESET_CYCLES)
release_cycles=$(package_constant RELEASE_CYCLES)

# Controller cycles from the first edge after reset. The step follows the
# first judged reading, which the two-flop synchroniser delays by one cycle.
release_0=$preset_cycles
arm_0=$((release_0 + release_cycles))
step=$((arm_0 + window + 1))
release_1=$((step + preset_cycles))
arm_1=$((release_1 + release_cycles))
lock=$((arm_1 + 2 * window))
stop=$((lock + 4))

# Reset is released in a low phase of the clock, so q2 first rises on the
# fourth rising edge after it, input cycle 6.
at() { awk -v t=$period -v f=$t_first -v n="$1" 'BEGIN { printf "%.6e", f + n * t }'; }
edge_at() { at $((6 + 8 * $1)); }
middle() { at $((10 + 8 * $1)); }
t_release=$(at 2.75)
t_stop=$(edge_at $stop)

# source_line NAME LEVEL [CYCLE LEVEL ...]: a reading of 0 or 1 that takes
# each new level in the middle of the given controller cycle
source_line() {
    local name=$1 level=$2 time points
    shift 2
    volts() { (( $1 )) && echo "{vdd}" || echo 0; }
    points="0 $(volts $level)"
    while [ $# -gt 0 ]; do
        time=$(middle $1)
        points+=" $time $(volts $level) {$time+$edge} $(volts $2)"
        level=$2
        shift 2
    done
    echo "V$name $name 0 pwl($points)"
}

# ---------------------------------------------------------------------------
# Controller
# ---------------------------------------------------------------------------

"$here/build.sh" "$dir/cosim" override_en=1 override_band=0 window_log2=$window_log2 > /dev/null

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

cat > "$dir/check.sp" <<DECK
* DLL controller through d_cosim, clocked by clk_div8 at 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}

* clock, 20 ps edges through 100 ohm
Vclk clk_src 0 pulse(0 {vdd} $t_first $edge $edge {$period/2-$edge} $period)
Rclk clk_src clk {100*rscale}

* reset, released in a low phase
Vrst rst_n 0 pwl(0 0 $t_release 0 {$t_release+$edge} {vdd})

* divider, q2 clocks the controller and the window comparators
Xdivider clk rst_n div0 div1 div2 vdd 0 clk_div8
Cdiv0 div0 0 {0.5f*wire*cscale}
Cdiv1 div1 0 {0.5f*wire*cscale}
Cdiv2 div2 0 {0.5f*wire*cscale}

* comparator and sampler readings
$(source_line high      1 $((release_0 + 1)) 0 $step 1 $release_1 0)
$(source_line lock_high 1 $((release_0 + 1)) 0 $step 1 $((release_1 + 1)) 0)
$(source_line lock_low  0 $((release_0 + 2)) 1 $step 0)
Vlow low 0 0
Vq2  q2  0 0
Vq6  q6  0 {vdd}

$("$here/deck.sh" "$dir/cosim" "$SIGNOFF_VDD")

.tran 1p $t_stop 0 2p
.control
set wr_singlescale
set wr_vecnames
run
eprvcd ctrl_clk ctrl_rst_n ctrl_band0 ctrl_band1 ctrl_pump0 ctrl_pump1 ctrl_bias_en ctrl_preset ctrl_arm ctrl_locked ctrl_loss ctrl_cal_fail > check.vcd
wrdata check_waves.txt v(div2) v(preset) v(arm) v(b0) v(b1) v(locked)
rusage all
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# 52 transistors and about 50,000 points at a 2 ps step: 2 CPU minutes or
# less at 40 us a transistor and point

cd "$dir"
simulate check check_waves.txt
[ -s check.vcd ] || { echo "check.sh: ngspice wrote no check.vcd" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Sequence and checks
# ---------------------------------------------------------------------------

PYTHONPATH=$here python3 - "$period" "$preset_cycles" "$release_cycles" "$window" "$(cat check.cpu)" <<'PY'
import sys

from sequence import COLUMN, SequenceError, changes_of, read, sequence, table

period = float(sys.argv[1])
preset_cycles, release_cycles, window = (int(x) for x in sys.argv[2:5])
cpu = float(sys.argv[5])

try:
    changes = read("check.vcd")
    edges, rows = sequence(changes)
except SequenceError as error:
    sys.exit(f"check.sh: {error}")
if not rows:
    sys.exit("check.sh: the controller's outputs never changed after reset")
print(table(rows))

failures = []
unknown = [(t, name) for t, name, value in changes if value not in "01" and t > 0]
if unknown:
    failures.append(f"{len(unknown)} unknown values, first {unknown[0][1]} at {unknown[0][0] * 1e9:.3f} ns")

# controller clock, eight input cycles
intervals = [b - a for a, b in zip(edges, edges[1:])]
clock = sum(intervals) / len(intervals)
if any(abs(interval - 8 * period) > 0.05 * period for interval in intervals):
    failures.append(f"controller clock intervals from {min(intervals) * 1e9:.4f} to {max(intervals) * 1e9:.4f} ns, "
                    f"expected {8 * period * 1e9:.4f}")

# start-up sequencer
def cycles(name, before, after):
    return [index for index, t in changes_of(rows, name, before, after)]


preset_rises = cycles("preset", 0, 1)
preset_falls = cycles("preset", 1, 0)
arm_rises = cycles("arm", 0, 1)
arm_falls = cycles("arm", 1, 0)
locks = changes_of(rows, "locked", 0, 1)
bands = [row[COLUMN["band"]] for index, t, row in rows]
steps = [index for (_, _, old), (index, t, new) in zip(rows, rows[1:]) if old[COLUMN["band"]] != new[COLUMN["band"]]]
first = rows[0][2]

if rows[0][0] != 0 or first[COLUMN["bias_en"]] != 1 or first[COLUMN["preset"]] != 1 or first[COLUMN["pump"]] is None:
    failures.append("bias and pump did not start with preset asserted at the first edge")
if len(preset_falls) != 2:
    failures.append(f"preset fell {len(preset_falls)} times, expected 2")
elif preset_falls[0] != preset_cycles:
    failures.append(f"preset fell at cycle {preset_falls[0]}, expected {preset_cycles}")
if len(arm_rises) != 2:
    failures.append(f"arm rose {len(arm_rises)} times, expected 2")
elif len(preset_falls) == 2 and [a - p for a, p in zip(arm_rises, preset_falls)] != [release_cycles] * 2:
    failures.append(f"arm rose at cycles {arm_rises}, expected {release_cycles} after preset fell at {preset_falls}")
if not bands or bands[0] != 0 or bands[-1] != 1 or len(steps) != 1:
    failures.append(f"band went {bands}, expected one step from 0 to 1")
elif preset_rises != steps or arm_falls != steps:
    failures.append("preset and arm did not both follow the band step")
elif len(preset_falls) == 2 and preset_falls[1] - steps[0] != preset_cycles:
    failures.append(f"band 1 preset lasted {preset_falls[1] - steps[0]} cycles, expected {preset_cycles}")
if not locks:
    failures.append("locked never rose")
elif len(arm_rises) == 2 and locks[0][0] < arm_rises[1] + 2 * window:
    failures.append(f"locked rose at cycle {locks[0][0]}, before a settle and a judged window in band 1")
if any(row[COLUMN["loss"]] != 0 or row[COLUMN["cal_fail"]] != 0 for index, t, row in rows):
    failures.append("loss or cal_fail rose")

print(f"controller_clock_ns = {clock * 1e9:.4f}")
print(f"controller_edges = {len(edges)}")
print(f"band_steps = {len(steps)}")
print(f"presets = {len(preset_rises) + 1}")
print(f"arms = {len(arm_rises)}")
if locks:
    print(f"lock_cycle = {locks[0][0]}")
    print(f"lock_time_ns = {locks[0][1] * 1e9:.3f}")
print(f"cpu_s = {cpu:.1f}")
for failure in failures:
    print(f"check.sh: {failure}", file=sys.stderr)
print(f"failures = {len(failures)}")
sys.exit(1 if failures else 0)
PY
echo "source: schematic clk_div8 and rtl/dll_ctrl.sv through Icarus, corner $SIGNOFF_CORNER"
