#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# interp.sh            shifter edge over codes 0 to 16
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "interp.sh: $kpmeas is not built (make tools)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# One shifter at 3.2 GHz from eight bench taps on their trunk wire. The code
# steps from 0 to 16 after three lead cycles. It changes 0.2 of a period
# into the cycle, in the shifter's idle half, and the clk rise at 0.8 loads
# it for the next edge. Code 16 is held for two cycles and its second edge
# is measured, because it moves both selectors, whose first edge after the
# load reads 0.7 ps early at tt.
#
# Tables (SIGNOFF_TABLES=1): a 2 ps time step. At ff it puts every code's
# edge within 0.1 ps of the 1 ps run for 60 % of the time points.

period=312.5e-12
edge=18e-12
t_first=100e-12
codes=17
hold=1
last_hold=2
lead=3
step=1p
[ "${SIGNOFF_TABLES:-0}" = 0 ] || step=2p

at() { awk -v t=$period -v f=$t_first -v n="$1" 'BEGIN { printf "%.6e", f + n * t }'; }
t_stop=$(at $((lead + (codes - 1) * hold + last_hold + 1)))
t_clk=$(at 0.8)

# code bit as a PWL level, stepped once a code
code_source() {
    awk -v bit="$1" -v codes=$codes -v hold=$hold -v lead=$lead -v t=$period -v f=$t_first 'BEGIN {
        previous = 0
        out = "0 0"
        for (code = 0; code < codes; code++) {
            level = int(code / 2 ^ bit) % 2
            start = f + (lead - 1 + code * hold + 0.2) * t
            out = out sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", start, previous, start + 10e-12, level)
            previous = level
        }
        print out
    }'
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

cat > "$dir/interp.sp" <<DECK
* one shifter stepped through codes 0 to $((codes - 1)) at 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/lane_shifter.spice

Vdd    vdd   0 pwl(0 0 50p {vdd})
Vevery every 0 pwl(0 0 50p {vdd})
Vclk   clk_src 0 pulse(0 {vdd} $t_clk $edge $edge {$period/2-$edge} $period)
Rclk   clk_src clk {100*rscale}
Cclk   clk 0 {0.5f*wire*cscale}
$(for bit in 0 1 2 3 4 5 6; do echo "Vcode$bit code$bit 0 pwl($(code_source $bit))"; done)
$(for bit in 0 1 2 3 4 5 6; do echo "Ccode$bit code$bit 0 {1f*wire*cscale}"; done)

* taps, 18 ps edges through 100 ohm, each on its trunk wire
$(for k in 0 1 2 3 4 5 6 7; do
    delay=$(awk -v t=$period -v f=$t_first -v k=$k 'BEGIN { printf "%.6e", f + k * t / 8 }')
    echo "Vtap$k tap${k}_src 0 pulse(0 {vdd} $delay $edge $edge {$period/2-$edge} $period)"
    echo "Rtap$k tap${k}_src tap$k {100*rscale}"
    echo "Ctap$k tap$k 0 {24.6f*wire*cscale}"
done)

* s and sbar carry the interleaver inputs and their wire
Xshift tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ code0 code1 code2 code3 code4 code5 code6
+ code0 code1 code2 code3 code4 code5 code6
+ 0 0 clk 0 0 0 every s sbar vdd 0 lane_shifter
Cs    s    0 {1.5f*cscale}
Csbar sbar 0 {1.5f*cscale}

.tran $step $t_stop uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata interp.txt v(tap0) v(s)
rusage all
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation and table
# ---------------------------------------------------------------------------

( cd "$dir" && simulate interp interp.txt )
"$kpmeas" interp --waves "$dir/interp.txt" --tap tap0 --out s --vdd "$SIGNOFF_VDD" \
    --from "$(at $((lead - 1)).5)" --codes $codes --hold $hold --last-hold $last_hold > "$dir/interp_figures.txt"

awk -v codes=$codes '
    $1 ~ /^code_[0-9]+_ps$/ && $2 == "=" { split($1, part, "_"); delay[part[2] + 0] = $3; found++ }
    END {
        if (found != codes) { printf "interp.sh: %d codes measured, %d expected\n", found, codes > "/dev/stderr"; exit 1 }
        print "code delay_s"
        for (code = 0; code < codes; code++) printf "%d  %.5e\n", code, delay[code] * 1e-12
    }' "$dir/interp_figures.txt" > "$dir/interp.tsv"

grep -v '^code_' "$dir/interp_figures.txt" | sed 's/^/interp_/'
echo "interp_cpu_s = $(cat "$dir/interp.cpu")"
echo "interp_time_points = $(awk '/Transient timepoints/ { print $4 }' "$dir/interp.log")"
echo "source: schematic, corner $SIGNOFF_CORNER"
