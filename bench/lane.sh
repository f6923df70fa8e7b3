#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# lane.sh              lane phases, duty, power and interpolator sweep
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "lane.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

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
+ 0 0 0 0 0 0 0 0
+ every rst_n out0 out1 out2 out3 dec02 dec13 vdd 0 lane

.tran 1p $t_stop uic
.meas tran supply avg i(Vdd) from=$t_judge to=$(at $((cycles - 1)))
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
+ 0 0 clk 0 0 0 every s sbar vdd 0 lane_shifter
Cs s 0 {1.5f*cscale}
Csbar sbar 0 {1.5f*cscale}

.tran 1p $t_sweep_stop uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(tap0) v(s)
quit
.endc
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
simulate lane lane_waves.txt
simulate sweep sweep.txt
simulate tapcap

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# lane phases over the whole cycles of the judged window
"$kpmeas" lane --waves lane_waves.txt --out out0,out1,out2,out3 --period $period --vdd "$SIGNOFF_VDD" \
    --from "$t_judge"
"$kpmeas" supply --log lane.log --measure supply --name lane_power_mw --unit mw --vdd "$SIGNOFF_VDD"

# Interpolator sweep, edges relative to the first code. The table for the
# model times every code from tap 0, so its last row (code 16, tap 1
# through selector A) sits one tap spacing on.
"$kpmeas" interp --waves sweep.txt --tap tap0 --out s --vdd "$SIGNOFF_VDD" \
    --from "$(at $((sweep_lead - 1)).5)" --codes $sweep_steps --hold $sweep_hold --table interp.tsv |
    sed -e 's/^code_/sweep_p/' -e 's/^step_min_ps/sweep_min_step_ps/' -e 's/^step_mean_ps/sweep_step_ps/' \
        -e 's/^\(inl_ps\|step_max_ps\|codes\) /sweep_\1 /'

# selector tap input
for case in on idle; do
    "$kpmeas" supply --log tapcap.log --measure q_$case --name tap_cap_${case}_ff --unit ff --vdd "$SIGNOFF_VDD"
done
echo "interpolator table: $dir/interp.tsv"
echo "source: schematic, corner $SIGNOFF_CORNER"
