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
# reset pulses alone, so the arming deck is left out.

kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "pfd.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

period=312.5e-12
first_edge=200e-12
tables=${SIGNOFF_TABLES:-0}
offsets="-40 -10 -2 0 2 10 40"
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

# every offset side by side, each in its own slot
cd "$dir"
runs="$offsets arm"
[ "$tables" = 0 ] || runs=$offsets
jobs=()
for offset in $runs; do
    [ "$offset" = arm ] && name=pfd_arm || name=pfd_$(tag $offset)
    ( simulate $name $name.txt ) &
    jobs+=($!)
done
for job in "${jobs[@]}"; do
    wait $job || exit 1
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# charge a cycle over the judged cycles, from half a period before the first
waves=""
for offset in $offsets; do
    waves+="${waves:+,}pfd_$(tag $offset).txt"
done
judge_start=$(awk -v f=$first_edge -v t=$period -v n=$judge_from 'BEGIN { printf "%.6e", f + (n - 0.5) * t }')
judge_stop=$(awk -v f=$first_edge -v t=$period -v n=$judge_to 'BEGIN { printf "%.6e", f + (n - 0.5) * t }')
cloop=$(awk -v c=$SIGNOFF_CSCALE 'BEGIN { printf "%.4e", 140e-15 * c }')
mid=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
"$kpmeas" pfd --waves "$waves" --offsets "${offsets// /,}" --vdd "$vdd" --from "$judge_start" --to "$judge_stop" \
    --cycles $((judge_to - judge_from)) --cloop "$cloop" --start-v "$mid"
"$kpmeas" supply --log pfd_0.log --measure pfd_supply --name pfd_supply_ua --unit ua
"$kpmeas" supply --log pfd_0.log --measure pump_supply --name pump_supply_ua --unit ua

# arming, from the first ref edge after arm has risen
[ "$tables" = 1 ] || "$kpmeas" arming --waves pfd_arm.txt --vdd "$vdd" --start-v "$mid" \
    --after "$(awk -v a=$t_arm_start 'BEGIN { printf "%.6e", a + 20e-12 }')"
echo "source: schematic, corner $SIGNOFF_CORNER"
