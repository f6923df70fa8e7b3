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

kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "div8.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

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

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

resets=""
for copy in a b c d; do
    marks=${windows[$copy]}
    resets+="${resets:+,}${marks// /:}"
done
"$kpmeas" divider --waves div8_waves.txt --vdd "$SIGNOFF_VDD" --period $period --clock clk --first $t_first \
    --copies a,b,c,d --resets "$resets"
"$kpmeas" supply --log div8.log --measure supply --name divider_power_uw --unit uw --vdd "$SIGNOFF_VDD" --share 4
echo "source: schematic, corner $SIGNOFF_CORNER"
