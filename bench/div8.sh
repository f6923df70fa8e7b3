#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# div8.sh              divide-by-eight count and clock-to-output
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 4.0 GHz. Each divider leaves its power-up reset in a high (a, c) or a low
# (b, d) phase of clk. Divider c is reset again at count 2 in a high phase
# and divider d at count 6 in a low phase, where bits 1 and 2 must be
# cleared by reset alone. Each is then released in the other phase.

period=250e-12
cycles=26
edge=20e-12
t_first=100e-12

# reset low windows in clock periods after the first edge
declare -A windows=(
    [a]="0 3.2"
    [b]="0 3.7"
    [c]="0 3.2 12.3 15.7"
    [d]="0 3.7 9.8 13.2"
)
at() { awk -v t=$period -v f=$t_first -v n=$1 'BEGIN { printf "%.6e", f + n * t }'; }
t_stop=$(at $cycles)

reset_source() {
    local copy=$1 points="0 0" low high
    set -- ${windows[$copy]}
    while [ $# -gt 0 ]; do
        low=$(at $1)
        high=$(at $2)
        [ "$1" = 0 ] || points+=" $low {vdd} {$low+$edge} 0"
        points+=" $high 0 {$high+$edge} {vdd}"
        shift 2
    done
    echo "Vrst_$copy rst_$copy 0 pwl($points)"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

cat > "$dir/div8.sp" <<DECK
* clk_div8 at 4.0 GHz, reset in both clock phases
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}

* clock, 20 ps edges through 100 ohm
Vclk clk_src 0 pulse(0 {vdd} $t_first $edge $edge {$period/2-$edge} $period)
Rclk clk_src clk {100*rscale}

* dividers, each output loaded by code register or controller inputs and
* 0.5 fF of wire
$(for copy in a b c d; do
    reset_source $copy
    echo "X$copy clk rst_$copy ${copy}0 ${copy}1 ${copy}2 vdd 0 clk_div8"
    echo "C${copy}0 ${copy}0 0 {2.5f*cscale}"
    echo "C${copy}1 ${copy}1 0 {2.5f*cscale}"
    echo "C${copy}2 ${copy}2 0 {4.5f*cscale}"
done)

.tran 1p $t_stop
.meas tran supply avg i(Vdd) from=$(at 5) to=$(at 11)
.control
set wr_singlescale
set wr_vecnames
run
wrdata div8_waves.txt v(clk) $(for copy in a b c d; do echo -n "v(${copy}0) v(${copy}1) v(${copy}2) "; done)
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
simulate div8 div8_waves.txt
supply=$(awk '/^supply *=/ { print $3 }' div8.log)
[ -n "$supply" ] || { echo "div8.sh: supply measure missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 - "$SIGNOFF_VDD" "$period" "$t_first" "${windows[a]}" "${windows[b]}" "${windows[c]}" "${windows[d]}" <<'PY'
import sys

vdd, period, t_first = (float(x) for x in sys.argv[1:4])
windows = {}
for copy, text in zip("abcd", sys.argv[4:8]):
    marks = [t_first + float(x) * period for x in text.split()]
    windows[copy] = list(zip(marks[0::2], marks[1::2]))
with open("div8_waves.txt") as f:
    names = f.readline().split()
    rows = [[float(x) for x in line.split()] for line in f if line.strip()]
column = {name: [row[i] for row in rows] for i, name in enumerate(names)}
time = column["time"]
half = vdd / 2


def crossings(values):
    out = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - half, values[i] - half
        if (a < 0) != (b < 0):
            out.append((time[i - 1] + a / (a - b) * (time[i] - time[i - 1]), 1 if b > a else -1))
    return out


def level(values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            return 1 if values[i] > half else 0
    sys.exit("div8.sh: sample time past the end of the run")


clock_rises = [t for t, sense in crossings(column["v(clk)"]) if sense > 0]
if len(clock_rises) < 20:
    sys.exit("div8.sh: clock edges missing")

worst = 0.0
count_errors = reset_errors = extra_edges = 0
for copy, resets in windows.items():
    bits = [column[f"v({copy}{k})"] for k in range(3)]
    states = [(rise, sum(level(bits[k], rise - 0.1 * period) << k for k in range(3))) for rise in clock_rises]

    # held at 0 from half a period after each assertion to its release
    for start, end in resets:
        reset_errors += sum(1 for rise, s in states if start + 0.5 * period < rise < end and s != 0)

    # counts by one from each release to the next assertion
    for index, (start, end) in enumerate(resets):
        stop = resets[index + 1][0] if index + 1 < len(resets) else time[-1]
        run = [s for rise, s in states if end + period < rise < stop]
        count_errors += sum(1 for a, b in zip(run, run[1:]) if b != (a + 1) % 8)
        count_errors += 0 if run and run[0] in (0, 1, 2) else 1

        # one crossing for each change of a bit between samples, no more
        samples = [(rise, s) for rise, s in states if end + period < rise < stop]
        for (t0, s0), (t1, s1) in zip(samples, samples[1:]):
            for k in range(3):
                seen = sum(1 for t, sense in crossings(bits[k]) if t0 - 0.1 * period < t < t1 - 0.1 * period)
                extra_edges += abs(seen - (((s0 ^ s1) >> k) & 1))

    # Every output edge follows a rising clock edge, except the falls at an
    # assertion and a rise of q0 at a release in the high phase, whose slave
    # is transparent then.
    for k in range(3):
        for t, sense in crossings(bits[k]):
            inside = [(start, end) for start, end in resets if start <= t < end]
            if inside:
                start, end = inside[0]
                if t > start + 0.5 * period or sense > 0:
                    extra_edges += 1
                continue
            if any(end <= t < end + 0.3 * period for start, end in resets):
                if k != 0 or sense < 0:
                    extra_edges += 1
                continue
            earlier = [rise for rise in clock_rises if rise <= t]
            delay = t - earlier[-1] if earlier else period
            if delay > period / 2:
                extra_edges += 1
                continue
            worst = max(worst, delay)

print(f"divider_clk_q_ps = {worst * 1e12:.2f}")
print(f"divider_count_errors = {count_errors}")
print(f"divider_reset_errors = {reset_errors}")
print(f"divider_extra_edges = {extra_edges}")
PY
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "divider_power_uw = %.2f\n", -i * v / 4 * 1e6 }'
echo "source: schematic, corner $SIGNOFF_CORNER"
