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
# 400 MHz clock. The sweep deck ramps vctrl by 2 mV a clock from 8 mV
# below each threshold to 8 mV above it, in the order 0.2, 0.3, 0.7 and 0.8
# of vdd, with one clock to settle after each jump. The first ramp starts
# after the first clock edge, which sets the latches from their power-up
# state. The kick deck leaves five 140 fF nodes floating, near each
# threshold on its inner side and in the middle of the window, for four
# clocks. Its supply is averaged from the second clock edge, after the
# first has set the latches from power-up.
#
# A 1 mV ramp over 24 mV found every trip point 0.3 mV below its threshold
# at tt, so a 2 mV step over 16 mV keeps the trip points to 1 mV at about
# a third of the sweep's CPU (140 s at tt for the 1 mV ramp, 46 thousand
# points for this one).

kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "window.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

period=2.5e-9
edge=20e-12
t_first=0.5e-9
step=2e-3
span=8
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
kick_cycles=4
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
* At a few clock edges ngspice takes runs of steps under 1e-18 s, which ten
* digits print as one time, so the sweep is written with fifteen.
set numdgt=15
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
.meas tran supply avg i(Vdd) from={$t_first+$period} to=$t_kick_stop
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

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

"$kpmeas" window --waves window_sweep.txt --vdd "$SIGNOFF_VDD" --start "$t_start" --segment "$t_segment" \
    --thresholds "${thresholds// /,}"
"$kpmeas" kick --waves window_kick.txt --clock clk --nodes vctrl0,vctrl1,vctrl2,vctrl3,vctrl4 \
    --vdd "$SIGNOFF_VDD" --period "$period"
"$kpmeas" supply --log window_kick.log --measure supply --name window_power_uw --unit uw \
    --vdd "$SIGNOFF_VDD" --share 5
for deck in window_sweep window_kick; do
    echo "${deck}_cpu_s = $(cat $deck.cpu)"
    echo "${deck}_points = $(($(wc -l < $deck.txt) - 1))"
done
echo "source: schematic, corner $SIGNOFF_CORNER"
