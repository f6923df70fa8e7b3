#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# lane.sh              lane phases, duty, power and interpolator sweep
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz from eight bench taps. The whole lane runs with every high and
# shifter codes 8, 40, 72 and 104, rst_n is released after four cycles, and
# the last ten cycles are judged. A lone shifter then steps through codes 0
# to 16, two cycles each, and a lone selector gives the tap input load.

period=312.5e-12
edge=18e-12
t_first=100e-12
cycles=30
judged=10
rst_cycles=4
codes=(8 40 72 104)
sweep_first=0
sweep_last=16
sweep_hold=2
sweep_lead=3

at() { awk -v t=$period -v f=$t_first -v n=$1 'BEGIN { printf "%.6e", f + n * t }'; }
t_stop=$(at $cycles)
t_judge=$(at $((cycles - judged - 1)))
t_rst=$(at $rst_cycles)
sweep_steps=$((sweep_last - sweep_first + 1))
sweep_cycles=$((sweep_lead + sweep_steps * sweep_hold + 1))
t_sweep_stop=$(at $sweep_cycles)

# eight taps, tap k delayed k*T/8, each on its trunk wire
taps() {
    local k delay
    for k in 0 1 2 3 4 5 6 7; do
        delay=$(awk -v t=$period -v f=$t_first -v k=$k 'BEGIN { printf "%.6e", f + k * t / 8 }')
        echo "Vtap$k tap${k}_src 0 pulse(0 {vdd} $delay $edge $edge {$period/2-$edge} $period)"
        echo "Rtap$k tap${k}_src tap$k {100*rscale}"
        echo "Ctap$k tap$k 0 {24.6f*wire*cscale}"
    done
}

# code bits as static levels, "hi" or 0
code_bits() {
    local code=$1 bit out=""
    for bit in 0 1 2 3 4 5 6; do
        if (( (code >> bit) & 1 )); then out+=" hi"; else out+=" 0"; fi
    done
    echo "$out"
}

# ---------------------------------------------------------------------------
# Lane deck
# ---------------------------------------------------------------------------

cat > "$dir/lane.sp" <<DECK
* lane at 3.2 GHz, every high, codes ${codes[*]}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/lane.spice

* supplies ramp from zero so that every latch settles from power-up
Vdd vdd 0 pwl(0 0 50p {vdd})
Vhi hi 0 pwl(0 0 50p {vdd})
Vevery every 0 pwl(0 0 50p {vdd})
Vrst rst_n 0 pwl(0 0 $t_rst 0 {$t_rst+$edge} {vdd})

* taps, 18 ps edges through 100 ohm
$(taps)

Xlane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
$(for k in 0 1 2 3; do
    bits=$(code_bits ${codes[$k]})
    echo "+$bits$bits"
done)
+ every rst_n out0 out1 out2 out3 vdd 0 lane

.tran 1p $t_stop uic
.meas tran supply avg i(Vdd) from=$t_judge to=$(at $((cycles - 1)))
$(for k in 0 1 2 3; do
    for n in $(seq 1 $((judged + 1))); do
        echo ".meas tran rise${k}_$n when v(out$k)={vdd/2} rise=$n td=$t_judge"
        echo ".meas tran fall${k}_$n when v(out$k)={vdd/2} fall=$n td=$t_judge"
    done
done)
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane_waves.txt v(out0) v(out1) v(out2) v(out3)
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------
# The code moves in the middle of the shifter's idle half period and is
# loaded by the next clk rise, so each code's second edge is settled.

t_clk=$(awk -v t=$period -v f=$t_first 'BEGIN { printf "%.6e", f + 0.8 * t }')
sweep_source() {
    awk -v bit=$1 -v first=$sweep_first -v steps=$sweep_steps -v hold=$sweep_hold \
        -v lead=$sweep_lead -v t=$period -v f=$t_first 'BEGIN {
        prev = 0
        out = "0 0"
        for (step = 0; step < steps; step++) {
            level = int((first + step) / 2 ^ bit) % 2
            at = f + (lead - 1 + step * hold + 0.2) * t
            out = out sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", at, prev, at + 10e-12, level)
            prev = level
        }
        print out
    }'
}

cat > "$dir/sweep.sp" <<DECK
* one shifter stepped through codes $sweep_first to $sweep_last at 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/lane_shifter.spice

Vdd vdd 0 pwl(0 0 50p {vdd})
Vevery every 0 pwl(0 0 50p {vdd})
Vclk clk_src 0 pulse(0 {vdd} $t_clk $edge $edge {$period/2-$edge} $period)
Rclk clk_src clk {100*rscale}
$(for bit in 0 1 2 3 4 5 6; do echo "Vcode$bit code$bit 0 pwl($(sweep_source $bit))"; done)

* taps, 18 ps edges through 100 ohm
$(taps)

* s and sbar carry the interleaver inputs and wire
Xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ code0 code1 code2 code3 code4 code5 code6
+ code0 code1 code2 code3 code4 code5 code6
+ clk 0 0 0 every s sbar vdd 0 lane_shifter
Cs s 0 {1.5f*cscale}
Csbar sbar 0 {1.5f*cscale}

.tran 1p $t_sweep_stop uic
$(for step in $(seq 0 $((sweep_steps - 1))); do
    n=$((sweep_lead + step * sweep_hold + sweep_hold - 1))
    echo ".meas tran edge_$step trig v(tap0) val={vdd/2} rise=$((n + 1)) targ v(s) val={vdd/2} rise=1 td=$(at $n)"
done)
.end
DECK

# ---------------------------------------------------------------------------
# Tap load deck
# ---------------------------------------------------------------------------
# Charge drawn by tap0 over one full swing, once selected and once idle.

cat > "$dir/tapcap.sp" <<DECK
* selector tap input load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/lane_sel8.spice

Vdd vdd 0 {vdd}
Vtap tap0 0 pwl(0 0 100p 0 120p {vdd} 300p {vdd})
Vsel sel_on 0 {vdd}
Xon tap0 0 0 0 0 0 0 0 sel_on 0 0 0 0 0 0 0 out_on vdd 0 lane_sel8
Vidle tap0_idle 0 pwl(0 0 100p 0 120p {vdd} 300p {vdd})
Xidle tap0_idle 0 0 0 0 0 0 0 0 sel_on 0 0 0 0 0 0 out_idle vdd 0 lane_sel8
Con out_on 0 {1.5f*cscale}
Cidle out_idle 0 {1.5f*cscale}

.tran 0.5p 300p
.meas tran q_on integ i(Vtap) from=90p to=290p
.meas tran q_idle integ i(Vidle) from=90p to=290p
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
for deck in lane sweep tapcap; do
    simulate $deck
done
[ -s lane_waves.txt ] || { echo "lane.sh: no waveform written" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 - "$SIGNOFF_VDD" "$period" "$judged" "$sweep_steps" "$sweep_first" <<'PY'
import re
import sys

vdd, period = float(sys.argv[1]), float(sys.argv[2])
judged, steps, first = int(sys.argv[3]), int(sys.argv[4]), int(sys.argv[5])


def measures(log):
    found = {}
    with open(log) as f:
        for line in f:
            match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, log):
    if name not in found:
        sys.exit(f"lane.sh: measure {name} missing in {log}")
    return found[name]


# lane phases
lane = measures("lane.log")
rises = [[need(lane, f"rise{k}_{n}", "lane.log") for n in range(1, judged + 2)] for k in range(4)]
falls = [[need(lane, f"fall{k}_{n}", "lane.log") for n in range(1, judged + 2)] for k in range(4)]
for k in range(4):
    steps_seen = [b - a for a, b in zip(rises[k], rises[k][1:])]
    if max(abs(s - period) for s in steps_seen) > 0.05 * period:
        sys.exit(f"lane.sh: out{k} does not run at the input period")

for k in range(4):
    later = (k + 1) % 4
    gaps = []
    for t in rises[k][:judged]:
        after = [r for r in rises[later] if r > t]
        if not after:
            sys.exit(f"lane.sh: no out{later} rise after out{k}")
        gaps.append(after[0] - t)
    print(f"spacing{k}{later}_ps = {sum(gaps) / len(gaps) * 1e12:.2f}")

for k in range(4):
    highs = []
    for t in rises[k][:judged]:
        after = [f for f in falls[k] if f > t]
        if not after:
            sys.exit(f"lane.sh: no out{k} fall after its rise")
        highs.append(after[0] - t)
    print(f"duty{k}_pct = {sum(highs) / len(highs) / period * 100:.2f}")

supply = need(lane, "supply", "lane.log")
print(f"lane_power_mw = {-supply * vdd * 1e3:.3f}")

# interpolator sweep, edges relative to the first code
sweep = measures("sweep.log")
edges = [need(sweep, f"edge_{step}", "sweep.log") for step in range(steps)]

# Interpolator table for the model. Every code is timed from tap 0, so the
# last row (code 16, tap 1 through selector A) sits one tap spacing on.
with open("interp.tsv", "w") as table:
    table.write("code\tdelay_s\n")
    for step, t in enumerate(edges):
        table.write(f"{first + step}\t{t:.6e}\n")
for step, t in enumerate(edges):
    print(f"sweep_p{first + step:02d}_ps = {(t - edges[0]) * 1e12:.2f}")
gain = (edges[-1] - edges[0]) / (steps - 1)
inl = max(abs(t - edges[0] - gain * step) for step, t in enumerate(edges))
print(f"sweep_min_step_ps = {min(b - a for a, b in zip(edges, edges[1:])) * 1e12:.3f}")
print(f"sweep_step_ps = {gain * 1e12:.3f}")
print(f"sweep_inl_ps = {inl * 1e12:.3f}")

# selector tap input
tapcap = measures("tapcap.log")
for case in ("on", "idle"):
    charge = need(tapcap, f"q_{case}", "tapcap.log")
    print(f"tap_cap_{case}_ff = {-charge / vdd * 1e15:.3f}")
PY
echo "interpolator table: $dir/interp.tsv"
echo "source: schematic, corner $SIGNOFF_CORNER"
