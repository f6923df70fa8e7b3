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
# below each threshold to 12 mV above it. The kick deck leaves three 140 fF
# nodes floating near each threshold and in the middle of the window.

period=2.5e-9
edge=20e-12
t_first=0.5e-9
step=1e-3
span=24
t_ramp=$(awk -v t=$period -v n=$span 'BEGIN { printf "%.6e", n * t }')
t_low=$(awk -v f=$t_first -v t=$period 'BEGIN { printf "%.6e", f - 0.25 * t }')
t_high=$(awk -v a=$t_low -v r=$t_ramp -v t=$period 'BEGIN { printf "%.6e", a + r + t }')
t_stop=$(awk -v a=$t_high -v r=$t_ramp -v t=$period 'BEGIN { printf "%.6e", a + r + t }')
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
Vramp ramp 0 pwl(0 {0.2*vdd-$span/2*$step} $t_low {0.2*vdd-$span/2*$step}
+ {$t_low+$t_ramp} {0.2*vdd+$span/2*$step}
+ {$t_high-$period/2} {0.8*vdd-$span/2*$step} $t_high {0.8*vdd-$span/2*$step}
+ {$t_high+$t_ramp} {0.8*vdd+$span/2*$step})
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
wrdata window_sweep.txt v(clk) v(vctrl) v(low) v(high)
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

$(for k in 0 1 2; do
    echo "Xwindow$k vctrl$k clk low$k high$k lock_low$k lock_high$k vdd 0 dll_window"
    echo "Clock_low$k lock_low$k 0 {1.5f*cscale}"
    echo "Clock_high$k lock_high$k 0 {1.5f*cscale}"
    echo "Cloop$k vctrl$k 0 {140f*cscale}"
    echo "Clow$k low$k 0 {1.5f*cscale}"
    echo "Chigh$k high$k 0 {1.5f*cscale}"
done)
.ic v(vctrl0)={0.2*vdd+5m} v(vctrl1)={0.5*vdd} v(vctrl2)={0.8*vdd-5m}

.tran 1p $t_kick_stop 0 2p
.meas tran supply avg i(Vdd) from=$t_first to=$t_kick_stop
.control
set wr_singlescale
set wr_vecnames
run
wrdata window_kick.txt v(clk) v(vctrl0) v(vctrl1) v(vctrl2)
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

python3 - "$SIGNOFF_VDD" "$period" "$step" "$t_high" <<'PY'
import sys

vdd, period, step, t_high = (float(x) for x in sys.argv[1:5])
half = vdd / 2


def load(name):
    with open(name) as f:
        names = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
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
    sys.exit("window.sh: sample time past the end of the run")


# trip points: vctrl at the first clock edge that flips each output, less
# half a ramp step
sweep = load("window_sweep.txt")
time = sweep["time"]
rises = [t for t, sense in crossings(time, sweep["v(clk)"], half) if sense > 0]
results = {}
for name, sense_wanted, window in (("low", -1, (0, t_high)), ("high", 1, (t_high, time[-1]))):
    flips = [t for t, sense in crossings(time, sweep[f"v({name})"], half)
             if sense == sense_wanted and window[0] < t < window[1] and t > rises[0]]
    if len(flips) != 1:
        sys.exit(f"window.sh: {name} flipped {len(flips)} times in its ramp, expected once")
    edge = max(t for t in rises if t < flips[0])
    results[name] = (at(time, sweep["v(vctrl)"], edge) - step / 2, flips[0] - edge)

# kick: largest excursion of a floating node within a clock period after
# each edge, and its net step over the period
kick = load("window_kick.txt")
time = kick["time"]
rises = [t for t, sense in crossings(time, kick["v(clk)"], half) if sense > 0]
peak = net = 0.0
for node in ("v(vctrl0)", "v(vctrl1)", "v(vctrl2)"):
    for edge in rises[1:-1]:
        start = at(time, kick[node], edge - 0.05 * period)
        end = at(time, kick[node], edge + 0.9 * period)
        inside = [v for t, v in zip(time, kick[node]) if edge - 0.05 * period <= t <= edge + 0.9 * period]
        peak = max(peak, max(abs(v - start) for v in inside))
        net = max(net, abs(end - start))
if len(rises) < 4:
    sys.exit("window.sh: kick run has too few clock edges")

print(f"low_trip_v = {results['low'][0]:.5f}")
print(f"high_trip_v = {results['high'][0]:.5f}")
print(f"low_trip_error_mv = {(results['low'][0] - 0.2 * vdd) * 1e3:.2f}")
print(f"high_trip_error_mv = {(results['high'][0] - 0.8 * vdd) * 1e3:.2f}")
print(f"window_decision_ps = {max(results['low'][1], results['high'][1]) * 1e12:.1f}")
print(f"window_kick_mv = {peak * 1e3:.4f}")
print(f"window_kick_net_mv = {net * 1e3:.4f}")
PY
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "window_power_uw = %.2f\n", -i * v / 3 * 1e6 }'
echo "source: schematic, corner $SIGNOFF_CORNER"
