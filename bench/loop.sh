#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# loop.sh              closed DLL and one lane on transistors
# ---------------------------------------------------------------------------
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR as signoff sets them
# (bench/run.sh sets the same for hand runs) and prints the loop figures.
#
# Two runs. The lock run starts the DLL away from lock and judges 32 cycles
# after the settling allowance. Its taps carry the 32 selectors of four
# lanes, which is exactly the trunk load of the whole macro, but lane 0's
# interpolators, registers, interleaver and divider are left out to halve
# the CPU time. The hold run then starts the whole deck (DLL, lane 0
# complete, lanes 1 to 3 as selectors) at the lock run's final vctrl, arms
# the detector and judges ten more cycles, with power and lane figures.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "loop.sh: $kpmeas is not built (make tools)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz. The band holds T/2 inside the control window at each corner, the
# pump setting gives a beta near 0.2 there, and vctrl starts at the window's
# fast end with the detector idle. arm rises in the middle of cycle 6 and the
# arming flop picks it up on the next in_n edge. The settling allowance is
# 5/beta_min cycles with beta_min = 0.1, the least beta along the lock path.

period=312.5e-12
case $SIGNOFF_CORNER in
    ss) band=0 ;;
    ff) band=2 ;;
    *)  band=1 ;;
esac
band=${SIGNOFF_BAND:-$band}
pump=${SIGNOFF_PUMP:-3}
start=${SIGNOFF_START:-0.8}
flip=${SIGNOFF_FLIP:-0}
beta_min=0.1
judged=32
held=10
settle=$(awk -v b=$beta_min 'BEGIN { printf "%d", int(5 / b + 0.999) }')

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
level() { (( $1 )) && echo vdd || echo 0; }

ck_p=ck_p
ck_n=ck_n
if [ "$flip" = 1 ]; then
    ck_p=ck_n
    ck_n=ck_p
fi

# lane 0 codes 8, 40, 72, 104: quarter-period spacing, interpolator mid-way
lane_codes=""
for code in 8 40 72 104; do
    bits=""
    for bit in 0 1 2 3 4 5 6; do
        bits+=" $(level $(( (code >> bit) & 1 )))"
    done
    lane_codes+="+$bits$bits"$'\n'
done

# selectors on the trunk, one instance for each selected tap
selectors() {
    local mult=$1 c i sel
    for c in 0 1 2 3 4 5 6 7; do
        sel=""
        for i in 0 1 2 3 4 5 6 7; do
            if [ $i = $c ]; then sel+=" vddl"; else sel+=" 0"; fi
        done
        echo "Xload$c tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7$sel load_out$c vddl 0 lane_sel8 mult=$mult"
        echo "Cload$c load_out$c 0 {$mult*2f*wire*cscale}"
    done
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# deck NAME VCTRL ARM_CYCLE STOP_CYCLE JUDGE_CYCLE WITH_LANE

deck() {
    local name=$1 vctrl=$2 arm=$3 stop=$4 judge=$5 lane=$6
    cat > "$dir/$name.sp" <<DECK
* kinphase closed loop, $name run, 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/dll.spice
.include $root/spice/lane.spice

* supplies
Vdd      vdd  0 {vdd}
Vload    vddl 0 {vdd}

* input clock, differential, 25 ps edges through 100 ohm
Vck_p  ck_p_src 0 pulse(0 {vdd} 0 25p 25p {$period/2-25p} $period)
Vck_n  ck_n_src 0 pulse({vdd} 0 0 25p 25p {$period/2-25p} $period)
Rck_p  ck_p_src $ck_p 100
Rck_n  ck_n_src $ck_n 100

* sequencer stand-in: reset release, arm
Vpreset preset 0 0
Vrst    rst_n  0 pwl(0 0 $(at 2) 0 $(at 2 20e-12) {vdd})
Varm    arm    0 pwl(0 0 $(at $arm) 0 $(at $arm 20e-12) {vdd})

* DLL
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ $(level $(( band & 1 ))) $(level $(( band >> 1 & 1 ))) $(level $(( pump & 1 ))) $(level $(( pump >> 1 & 1 ))) vdd preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd 0 dll
$(for net in q2 q6 early low high lock_low lock_high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)

$(if [ "$lane" = 1 ]; then
    echo "* lane 0"
    echo "Xlane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7"
    printf '%s' "$lane_codes"
    echo "+ vdd rst_n out0 out1 out2 out3 vdd 0 lane"
    echo
    echo "* lanes 1 to 3: the 24 selectors a tap reaches, three on each code"
    selectors 3
else
    echo "* lanes 0 to 3: the 32 selectors a tap reaches, four on each code"
    selectors 4
fi)

* trunk wire, 24 fF plus 0.15 fF a lane
$(for i in 0 1 2 3 4 5 6 7; do echo "Ctrunk$i tap$i 0 {24.6f*wire*cscale}"; done)

.ic v(vctrl)=$vctrl
.tran 0.5p $(at $stop) 0 2p uic
.meas tran supply avg i(Vdd) from=$(at $judge) to=$(at $stop)
.meas tran vctrl_end avg v(vctrl) from=$(at $((stop - 1))) to=$(at $stop)

.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(xdll.line_in) v(xdll.line_in_n) v(xdll.line_out) v(vctrl) $([ "$lane" = 1 ] && echo "v(out0) v(out1) v(out2) v(out3)")
rusage all
quit
.endc
.end
DECK
}

# value FILE NAME: the number of a 'NAME = number' line
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

# judge RUN ARM_CYCLE COUNT: loop figures of a run over its last COUNT cycles
judge() {
    "$kpmeas" loop --waves "$dir/$1.txt" --ref xdll.line_in_n --fb xdll.line_out --start xdll.line_in \
        --period $period --vdd "$SIGNOFF_VDD" --arm "$(at $2)" --judged $3 > "$dir/$1_figures.txt"
}

# ---------------------------------------------------------------------------
# Lock run
# ---------------------------------------------------------------------------

lock_stop=$((6 + settle + judged + 2))
deck lock "{$start*vdd}" 5.5 $lock_stop $((lock_stop - judged - 1)) 0
( cd "$dir" && simulate lock lock.txt )
vctrl_locked=$(value "$dir/lock.log" vctrl_end)
[ -n "$vctrl_locked" ] || { echo "loop.sh: the lock run's vctrl_end is missing" >&2; exit 1; }
judge lock 5.5 $judged

# ---------------------------------------------------------------------------
# Hold run
# ---------------------------------------------------------------------------

hold_stop=$((4 + 4 + held + 1))
deck hold "$vctrl_locked" 3.5 $hold_stop $((hold_stop - held - 1)) 1
( cd "$dir" && simulate hold hold.txt )
supply=$(value "$dir/hold.log" supply)
[ -n "$supply" ] || { echo "loop.sh: the hold run's supply current is missing" >&2; exit 1; }
judge hold 3.5 $held
"$kpmeas" lane --waves "$dir/hold.txt" --out out0,out1,out2,out3 \
    --period $period --vdd "$SIGNOFF_VDD" --from "$(at $((hold_stop - held - 1)))" > "$dir/lane_figures.txt"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# lock_error and static_error are the worse of the two runs.

figure() { value "$dir/$1_figures.txt" "$2"; }
worse() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a > b ? a : b) }'; }

echo "start_error_ps = $(figure lock start_error_ps)"
echo "lock_error_ps = $(worse "$(figure lock lock_error_ps)" "$(figure hold lock_error_ps)")"
echo "static_error_ps = $(worse "$(figure lock static_error_ps)" "$(figure hold static_error_ps)")"
sed 's/^/lock_run_/' "$dir/lock_figures.txt"
grep -E '^(lock_error|static_error|mean_error|span)_ps|^compared_edges' "$dir/hold_figures.txt" | sed 's/^/hold_run_/'
sed 's/^/lane_/' "$dir/lane_figures.txt"
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "power_mw = %.4f\n", -i * v * 1e3 }'
echo "vctrl_locked_v = $vctrl_locked"
echo "band = $band"
echo "pump_setting = $pump"
echo "settle_allowance_cycles = $settle"
for run in lock hold; do
    echo "${run}_run_cpu_s = $(cat "$dir/$run.cpu")"
    echo "${run}_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$dir/$run.log")"
done
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER"
