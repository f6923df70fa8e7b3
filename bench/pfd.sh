#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pfd.sh               detector and pump, charge against phase, arming
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz on ref and fb, 20 ps edges through 100 ohm, pump setting 1 into
# 140 fF from mid-window. fb is moved against ref by each offset (negative
# is fb early). arm rises in cycle 2, and cycles 6 to 14 are judged.
# The arming deck starts as the loop does, with the line preset short so
# that fb leads ref by 61 ps (span 95 ps), and arm rising just after a fb
# edge, where a detector that was not held idle would pair wrongly.
#
# Tables (SIGNOFF_TABLES=1): the model needs the zero-charge phase and the
# reset pulses alone, so the offsets of +-40 ps and the arming deck are left
# out. The zero is found between the same neighbours as in a full run as
# long as it lies within 10 ps.

period=312.5e-12
first_edge=200e-12
tables=${SIGNOFF_TABLES:-0}
offsets="-40 -10 -2 0 2 10 40"
[ "$tables" = 0 ] || offsets="-10 -2 0 2 10"
judge_from=6
judge_to=14
t_arm=$(awk -v f=$first_edge -v t=$period 'BEGIN { printf "%.6e", f + 2 * t + 0.5 * t }')
t_stop=$(awk -v f=$first_edge -v t=$period -v n=$judge_to 'BEGIN { printf "%.6e", f + (n + 0.6) * t }')
arm_lead=-61
t_arm_start=$(awk -v f=$first_edge -v t=$period -v l=$arm_lead 'BEGIN { printf "%.6e", f + 3 * t + l * 1e-12 + 10e-12 }')
t_arm_stop=$(awk -v f=$first_edge -v t=$period 'BEGIN { printf "%.6e", f + 8 * t }')

tag() { local value=$1; if (( value < 0 )); then echo "m${value#-}"; elif (( value > 0 )); then echo "p$value"; else echo 0; fi; }

deck() {
    local name=$1 offset=$2 arm_time=$3 stop=$4
    cat > "$dir/$name.sp" <<DECK
* dll_pfd driving dll_cp, fb offset $offset ps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd    vdd    0 {vdd}
Ven    en     0 {vdd}
Vpre   preset 0 0

* clocks and arm
Vref   ref_src 0 pulse(0 {vdd} $first_edge 20p 20p {$period/2-20p} $period)
Vfb    fb_src  0 pulse(0 {vdd} {$first_edge+$offset*1p} 20p 20p {$period/2-20p} $period)
Rref   ref_src ref {100*rscale}
Rfb    fb_src  fb  {100*rscale}
Varm   arm_src 0 pwl(0 0 $arm_time 0 {$arm_time+20p} {vdd})
Rarm   arm_src arm {1k*rscale}

Vdd_pfd vdd_pfd 0 {vdd}
Xpfd   ref fb arm up dn vdd_pfd 0 dll_pfd
Xbias  en vdd 0 ibias vdd 0 dll_bias
Xcp    up dn vctrl ibias preset vdd 0 dll_cp
Cloop  vctrl 0 {140f*cscale}

* wire loads between blocks
Cw_ref   ref   0 {0.5f*wire*cscale}
Cw_fb    fb    0 {0.5f*wire*cscale}
Cw_arm   arm   0 {0.5f*wire*cscale}
Cw_up    up    0 {0.5f*wire*cscale}
Cw_dn    dn    0 {0.5f*wire*cscale}
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cw_vctrl vctrl 0 {2f*wire*cscale}

.ic v(vctrl)={0.5*vdd}
.tran 1p $stop 0 1p
.meas tran v_start find v(vctrl) at=1p
.meas tran pfd_supply avg i(Vdd_pfd) from={$first_edge+$judge_from*$period} to={$first_edge+$judge_to*$period}
.meas tran pump_supply avg i(Vdd) from={$first_edge+$judge_from*$period} to={$first_edge+$judge_to*$period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(ref) v(fb) v(up) v(dn) v(vctrl)
quit
.endc
.end
DECK
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

for offset in $offsets; do
    deck "pfd_$(tag $offset)" "$offset" "$t_arm" "$t_stop"
done
[ "$tables" = 1 ] || deck pfd_arm "$arm_lead" "$t_arm_start" "$t_arm_stop"

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
runs="$offsets arm"
[ "$tables" = 0 ] || runs=$offsets
for offset in $runs; do
    [ "$offset" = arm ] && name=pfd_arm || name=pfd_$(tag $offset)
    simulate $name $name.txt
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 - "$vdd" "$period" "$first_edge" "$judge_from" "$judge_to" "$SIGNOFF_CSCALE" "$arm_lead" "$t_arm_start" "$tables" \
    $offsets <<'PY'
import re
import sys

vdd, period, first_edge = (float(x) for x in sys.argv[1:4])
judge_from, judge_to = int(sys.argv[4]), int(sys.argv[5])
cscale, arm_lead, t_arm_start = float(sys.argv[6]), float(sys.argv[7]), float(sys.argv[8])
tables = sys.argv[9] == "1"
offsets = [int(x) for x in sys.argv[10:]]
cloop = 140e-15 * cscale
half = vdd / 2


def fail(message):
    sys.exit(f"pfd.sh: {message}")


def tag(value):
    return f"m{-value}" if value < 0 else (f"p{value}" if value > 0 else "0")


def load(name):
    with open(f"{name}.txt") as f:
        names = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    if len(rows) < 100:
        fail(f"{name}.txt holds too few points")
    waves = {key: [row[i] for row in rows] for i, key in enumerate(names)}
    text = open(f"{name}.log").read()
    match = re.search(r"^v_start\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        fail(f"measure v_start missing in {name}.log")
    if abs(float(match.group(1)) - half) > 0.02 * vdd:
        fail(f"{name}: vctrl started at {float(match.group(1)):.4f} V, not mid-window")
    return waves


def crossings(time, wave, rising):
    found = []
    for i in range(1, len(wave)):
        a, b = wave[i - 1] - half, wave[i] - half
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def value_at(time, wave, when):
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return wave[i - 1] + share * (wave[i] - wave[i - 1])
    fail(f"no sample at {when:.3e} s")


def widths(time, wave, start, stop):
    rises = [t for t in crossings(time, wave, True) if start <= t < stop]
    falls = crossings(time, wave, False)
    result = []
    for rise in rises:
        after = [t for t in falls if t > rise]
        if not after:
            fail("pulse without a falling edge")
        result.append(after[0] - rise)
    return result


# charge per cycle against offset
start = first_edge + (judge_from - 0.5) * period
stop = first_edge + (judge_to - 0.5) * period
cycles = judge_to - judge_from
charge = {}
pulse = {}
for offset in offsets:
    name = f"pfd_{tag(offset)}"
    waves = load(name)
    time = waves["time"]
    dv = value_at(time, waves["v(vctrl)"], stop) - value_at(time, waves["v(vctrl)"], start)
    charge[offset] = dv * cloop / cycles
    up = widths(time, waves["v(up)"], start, stop)
    dn = widths(time, waves["v(dn)"], start, stop)
    if len(up) != cycles or len(dn) != cycles:
        fail(f"{name}: {len(up)} up and {len(dn)} dn pulses in {cycles} judged cycles")
    pulse[offset] = (sum(up) / len(up), sum(dn) / len(dn))
    print(f"charge_{tag(offset)}_fc = {charge[offset] * 1e15:.4f}")
    print(f"width_diff_{tag(offset)}_ps = {(pulse[offset][0] - pulse[offset][1]) * 1e12:.3f}")

needed = (-10, -2, 0, 2, 10) if tables else (-40, -10, -2, 0, 2, 10, 40)
for offset in needed:
    if offset not in charge:
        fail(f"offset {offset} ps was not run")

# sign, gain, dead zone, offset
if not tables:
    sign_ok = all((charge[o] < 0) == (o < 0) for o in offsets if o != 0)
    print(f"sign_ok = {int(sign_ok)}")
    gain_wide = (charge[10] - charge[-10]) / 20e-12
    gain_near = (charge[2] - charge[-2]) / 4e-12
    print(f"gain_fc_per_ps = {gain_wide * 1e3:.5f}")
    print(f"gain_near_zero_ratio = {gain_near / gain_wide:.3f}")
    print(f"gain_40_ratio = {(charge[40] - charge[-40]) / 80e-12 / gain_wide:.3f}")
ordered = sorted(offsets)
zero = None
for a, b in zip(ordered, ordered[1:]):
    if charge[a] <= 0 <= charge[b] and charge[b] != charge[a]:
        zero = a + (b - a) * (0 - charge[a]) / (charge[b] - charge[a])
        break
if zero is None:
    fail("net charge does not cross zero between the offsets run")
print(f"offset_ps = {zero:.3f}")
text = open("pfd_0.log").read()
for name in ("pfd_supply", "pump_supply"):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        fail(f"measure {name} missing in pfd_0.log")
    print(f"{name}_ua = {-float(found.group(1)) * 1e6:.2f}")
print(f"reset_up_ps = {pulse[0][0] * 1e12:.2f}")
print(f"reset_dn_ps = {pulse[0][1] * 1e12:.2f}")
if tables:
    sys.exit(0)

# arming
waves = load("pfd_arm")
time = waves["time"]
ref_rises = crossings(time, waves["v(ref)"], True)
arming_edge = [t for t in ref_rises if t > t_arm_start + 20e-12]
if not arming_edge:
    fail("no ref edge after arm")
arming_edge = arming_edge[0]
early = [t for t in crossings(time, waves["v(up)"], True) + crossings(time, waves["v(dn)"], True) if t < arming_edge]
first_up = [t for t in crossings(time, waves["v(up)"], True) if t >= arming_edge]
first_dn = [t for t in crossings(time, waves["v(dn)"], True) if t >= arming_edge]
if not first_up or not first_dn:
    fail("detector gave no up or no dn pulse after arming")
print(f"arm_pulses_before = {len(early)}")
print(f"arm_first_dn = {int(first_dn[0] < first_up[0])}")
print(f"arm_first_delay_ps = {(min(first_up[0], first_dn[0]) - arming_edge) * 1e12:.1f}")
PY
echo "source: schematic, corner $SIGNOFF_CORNER"
