#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# window.sh            window comparator trip points, kick and decision
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 400 MHz clock. The sweep deck ramps vctrl by 1 mV a clock from 12 mV
# below each threshold to 12 mV above it, in the order 0.2, 0.3, 0.7 and
# 0.8 of vdd, with one clock to settle after each jump. The first ramp
# starts after the first clock edge, which sets the latches from their
# power-up state. The kick deck leaves five 140 fF nodes floating, near each
# threshold on its inner side and in the middle of the window.

period=2.5e-9
edge=20e-12
t_first=0.5e-9
step=1e-3
span=24
thresholds="0.2 0.3 0.7 0.8"
t_ramp=$(awk -v t=$period -v n=$span 'BEGIN { printf "%.6e", n * t }')
t_start=$(awk -v f=$t_first -v t=$period 'BEGIN { printf "%.6e", f + 0.75 * t }')
t_segment=$(awk -v r=$t_ramp -v t=$period 'BEGIN { printf "%.6e", r + t }')
t_stop=$(awk -v a=$t_start -v s=$t_segment 'BEGIN { printf "%.6e", a + 4 * s }')
ramp=$(awk -v a=$t_start -v s=$t_segment -v r=$t_ramp -v t=$period -v h=$((span / 2)) -v d=$step -v list="$thresholds" '
    BEGIN {
        n = split(list, level, " ")
        printf "0 {%s*vdd-%g}", level[1], h * d
        for (i = 1; i <= n; i++) {
            start = a + (i - 1) * s
            if (i > 1) printf " %.6e {%s*vdd-%g}", start - t / 2, level[i], h * d
            printf " %.6e {%s*vdd-%g} %.6e {%s*vdd+%g}", start, level[i], h * d, start + r, level[i], h * d
        }
    }')
kick_cycles=6
t_kick_stop=$(awk -v f=$t_first -v t=$period -v n=$kick_cycles 'BEGIN { printf "%.6e", f + n * t }')

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

cat > "$dir/window_sweep.sp" <<DECK
* dll_window trip points, vctrl ramped across each threshold
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} $t_first $edge $edge {$period/2-$edge} $period)
Rclk clk_src clk {100*rscale}

* ramp source into the loop capacitor through the pump's output resistance
Vramp ramp 0 pwl($ramp)
Rramp ramp vctrl {1k*rscale}
Cloop vctrl 0 {140f*cscale}

Xwindow vctrl clk low high lock_low lock_high vdd 0 dll_window
Clock_low  lock_low  0 {1.5f*cscale}
Clock_high lock_high 0 {1.5f*cscale}
Clow  low  0 {1.5f*cscale}
Chigh high 0 {1.5f*cscale}

.tran 1p $t_stop 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata window_sweep.txt v(clk) v(vctrl) v(low) v(lock_low) v(lock_high) v(high)
quit
.endc
.end
DECK

cat > "$dir/window_kick.sp" <<DECK
* dll_window kick on floating 140 fF vctrl nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} $t_first $edge $edge {$period/2-$edge} $period)
Rclk clk_src clk {100*rscale}

$(for k in 0 1 2 3 4; do
    echo "Xwindow$k vctrl$k clk low$k high$k lock_low$k lock_high$k vdd 0 dll_window"
    echo "Clock_low$k lock_low$k 0 {1.5f*cscale}"
    echo "Clock_high$k lock_high$k 0 {1.5f*cscale}"
    echo "Cloop$k vctrl$k 0 {140f*cscale}"
    echo "Clow$k low$k 0 {1.5f*cscale}"
    echo "Chigh$k high$k 0 {1.5f*cscale}"
done)
.ic v(vctrl0)={0.2*vdd+5m} v(vctrl1)={0.3*vdd+5m} v(vctrl2)={0.5*vdd}
+ v(vctrl3)={0.7*vdd-5m} v(vctrl4)={0.8*vdd-5m}

.tran 1p $t_kick_stop 0 2p
.meas tran supply avg i(Vdd) from=$t_first to=$t_kick_stop
.control
set wr_singlescale
set wr_vecnames
run
wrdata window_kick.txt v(clk) v(vctrl0) v(vctrl1) v(vctrl2) v(vctrl3) v(vctrl4)
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
for deck in window_sweep window_kick; do
    simulate $deck $deck.txt
done
supply=$(awk '/^supply *=/ { print $3 }' window_kick.log)
[ -n "$supply" ] || { echo "window.sh: supply measure missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 - "$SIGNOFF_VDD" "$period" "$step" "$t_start" "$t_segment" <<'PY'
import sys

vdd, period, step, t_start, t_segment = (float(x) for x in sys.argv[1:6])
half = vdd / 2


def fail(message):
    sys.exit(f"window.sh: {message}")


def load(name):
    with open(name) as f:
        names = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        fail(f"{name} is empty or has a short row")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def crossings(time, values, level):
    out = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0):
            out.append((time[i - 1] + a / (a - b) * (time[i] - time[i - 1]), 1 if b > a else -1))
    return out


def at(time, values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])
    fail("sample time past the end of the run")


# trip points
# vctrl at the clock edge that flips each output, less half a ramp step,
# because the output moves on the first edge past its threshold. A trip
# point is therefore known to half a step either way.
sweep = load("window_sweep.txt")
time = sweep["time"]
rises = [t for t, sense in crossings(time, sweep["v(clk)"], half) if sense > 0]
comparators = (("low", 0.2, -1), ("lock_low", 0.3, -1), ("lock_high", 0.7, 1), ("high", 0.8, 1))
results = {}
for segment, (name, fraction, sense_wanted) in enumerate(comparators):
    begin = t_start + segment * t_segment
    end = begin + t_segment
    flips = [(t, sense) for t, sense in crossings(time, sweep[f"v({name})"], half)
             if begin < t < end and t > rises[1]]
    if len(flips) != 1:
        fail(f"{name} flipped {len(flips)} times in its ramp, expected once")
    if flips[0][1] != sense_wanted:
        fail(f"{name} flipped the wrong way in its ramp")
    flip = flips[0][0]
    edge = max(t for t in rises if t < flip)
    trip = at(time, sweep["v(vctrl)"], edge) - step / 2
    results[name] = (trip, (trip - fraction * vdd) * 1e3, (flip - edge) * 1e12)

# kick
# largest excursion of a floating node within a clock period after each
# edge, and its net step over the period
kick = load("window_kick.txt")
time = kick["time"]
rises = [t for t, sense in crossings(time, kick["v(clk)"], half) if sense > 0]
if len(rises) < 4:
    fail("kick run has too few clock edges")
peak = net = 0.0
for node in (f"v(vctrl{k})" for k in range(5)):
    for edge in rises[1:-1]:
        start = at(time, kick[node], edge - 0.05 * period)
        end = at(time, kick[node], edge + 0.9 * period)
        inside = [v for t, v in zip(time, kick[node]) if edge - 0.05 * period <= t <= edge + 0.9 * period]
        peak = max(peak, max(abs(v - start) for v in inside))
        net = max(net, abs(end - start))

for name, (trip, error, decision) in results.items():
    print(f"{name}_trip_v = {trip:.5f}")
    print(f"{name}_trip_error_mv = {error:.2f}")
    print(f"{name}_decision_ps = {decision:.1f}")
print(f"window_trip_step_mv = {step * 1e3:.2f}")
print(f"window_decision_ps = {max(value[2] for value in results.values()):.1f}")
print(f"window_kick_mv = {peak * 1e3:.4f}")
print(f"window_kick_net_mv = {net * 1e3:.4f}")
PY
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "window_power_uw = %.2f\n", -i * v / 5 * 1e6 }'
echo "source: schematic, corner $SIGNOFF_CORNER"
