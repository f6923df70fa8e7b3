#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# rotator_frame.sh     framed lane updates from the lane controller
# ---------------------------------------------------------------------------
# usage: bench/rotator_frame.sh NAME FREQUENCY up|down
#        bench/rotator_frame.sh NAME FREQUENCY margin COUNT DELTA
# Run by bench/rotator.sh in its run folder, and by make margin-run for a
# margin-test burst of COUNT periods DELTA codes short and its stretch.
# Writes NAME.sp, its waves and NAME_figures.txt.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"
source "$(dirname "${BASH_SOURCE[0]}")/package.sh"

fail() { echo "rotator_frame.sh: $*" >&2; exit 1; }
[ $# -eq 3 ] || [ $# -eq 5 ] || fail "usage: rotator_frame.sh NAME FREQUENCY up|down|margin [COUNT DELTA]"
name=$1
frequency=$2
direction=$3
root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || fail "$kpmeas is not built (make tools)"
[[ $frequency =~ ^[0-9.]+[eE][0-9]+$ ]] || fail "frequency '$frequency' is not a number in Hz"

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# The whole lane with its frame count, code registers and duty comparators,
# from eight bench taps (exact eighths of a period) through the real tap
# buffers, trunk wire and the tap devices of the other three lanes'
# selectors. The taps are exact so that every interval error is the lane's
# own, and so that one deck serves both frequencies without a DLL pre-run.
# The lane controller (rtl/lane_ctrl.sv through d_cosim and Icarus) is
# clocked on the frame count's falling q2, with trim off. It holds every
# high in reset and up to its first clock edge, so the registers take its
# reset codes while the lane starts. Its frequency word is the register's
# clamp, one code an update, and its phase input stands eight codes from
# reset, so the step limiter moves every shifter by two codes in its first
# update (up, or down with both signs reversed). From the reset codes 0, 32,
# 64 and 96 a step down takes every shifter across a tap, shifter 0 through
# the wrap.
#
# The lane starts unpowered and ramps up over 50 ps, since it has no DC
# solution (design note "No operating point for the whole lane"), and the
# interleaver and the controller leave reset after two cycles. The count
# then wraps at out0's eighth rise, which clocks the controller and ends
# every. Its codes move at the next clock edge, a frame later, and load in
# cycles 4 and 5 of that frame. The run ends four cycles after the final
# load. ngspice lowers trtol to 1 in a deck with an XSPICE device, so the
# deck sets it back to 7 as the loop's lock run does.
#
# Figures: extra_edges (a lost edge counted among them, and in
# missing_edges) and the largest error of each interval against a quarter of
# the period's change (kpmeas frame), over the cycles from two before the
# update's clock edge to the end; code_margin_ps from the last bus crossing
# to the first load; and the frame count's setup to out1's rise and hold
# after out0's rise. The controller's outputs change 150 ps after its clock,
# the latest that the architecture allows the logic, so code_margin_ps is
# the code path's margin against that budget.
#
# The deck holds about 1,950 transistors. At 40 us a transistor and time
# point its 3,000 to 4,300 points come to 230 to 340 CPU s; the runs at
# 30d39c9 took 180 to 280 CPU s at tt and ss.

period=$(awk -v f="$frequency" 'BEGIN { printf "%.6e", 1 / f }')
edge=60e-12
t_first=40e-12
release=2
frame_cycles=8
load_cycles=5
after_load=4
lead=2
logic_delay=150p
phase_offset=8
coarse_step=3
fine_step=2

code_width=$(package_constant CODE_WIDTH)
fraction_bits=$(package_constant FRACTION_BITS)
freq_limit=$((1 << fraction_bits))
codes=$((1 << code_width))
# The first update that moves the codes is the controller's second clock
# edge. A margin burst asked for at update 1 runs its COUNT short periods in
# updates 3 to COUNT + 2 and its stretch in update COUNT + 3.
settings=()
moving_update=2
last_update=2
case $direction in
    up)     settings=(freq_word=$freq_limit phase=$phase_offset) ;;
    down)   settings=(freq_word=$(( 65536 - freq_limit )) phase=$(( codes - phase_offset ))) ;;
    margin) [ $# -eq 5 ] || fail "a margin run needs COUNT and DELTA"
            [[ $4 =~ ^[1-9][0-9]*$ && $5 =~ ^[1-9]$ ]] || fail "COUNT '$4' and DELTA '$5' are not whole numbers"
            settings=(freq_word=0 phase=0 margin_count=$4 margin_delta=$5 margin_start=1)
            moving_update=3
            last_update=$(( $4 + 3 )) ;;
    *)      fail "direction '$direction' is not up, down or margin" ;;
esac
[ $direction = margin ] || [ $# -eq 3 ] || fail "COUNT and DELTA belong to a margin run"

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }
stop=$(at $(( release + last_update * frame_cycles + load_cycles + after_load + 1 )))

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

"$root/bench/cosim/build.sh" "$dir/$name.cosim" controller=lane "${settings[@]}" > /dev/null
sed -i 's/ delay=1p$/ delay='"$logic_delay"'/' "$dir/$name.cosim/model.spice"
grep -q " delay=$logic_delay\$" "$dir/$name.cosim/model.spice" || fail "no output delay in the controller's model line"
controller=$("$root/bench/cosim/deck.sh" "$dir/$name.cosim" "$SIGNOFF_VDD" controller=lane clk=xlane.frame2 \
    prefix=lctrl)

taps() {
    local k start
    for k in 0 1 2 3 4 5 6 7; do
        start=$(awk -v t=$period -v f=$t_first -v e=$edge -v k=$(( k % 4 )) 'BEGIN { printf "%.6e", f + k * t / 8 - e / 2 }')
        if (( k < 4 )); then
            echo "Vtap$k tap${k}_src 0 pulse(0 {vdd} $start $edge $edge {$period/2-$edge} $period)"
        else
            echo "Vtap$k tap${k}_src 0 pulse({vdd} 0 $start $edge $edge {$period/2-$edge} $period)"
        fi
        echo "Rtap$k tap${k}_src tap${k}_in {100*rscale}"
    done
}

# tap trunk: buffer, wire, and the tap branches of the other three lanes'
# 24 selectors, three of which select the tap
trunk() {
    local k
    for k in 0 1 2 3 4 5 6 7; do
        cat <<TAP
Xbuf$k       tap${k}_in   tap$k   vdd      0    dll_tapbuf
Ctrunk$k     tap$k        0 {24.6f*wire*cscale}
Ntapp_on$k   up_on$k      tap$k   vddl     vddl pmos_lvt l=20n nfin=4 m=3  \$ selector tap device, three lanes select
Nswp_on$k    sel_out$k    0       up_on$k  vddl pmos_lvt l=20n nfin=4 m=3  \$ selector switch, on
Nswn_on$k    sel_out$k    vddl    dn_on$k  0    nmos_lvt l=20n nfin=4 m=3  \$ selector switch, on
Ntapn_on$k   dn_on$k      tap$k   0        0    nmos_lvt l=20n nfin=4 m=3  \$ selector tap device, three lanes select
Ntapp_idle$k up_idle$k    tap$k   vddl     vddl pmos_lvt l=20n nfin=4 m=21 \$ selector tap device, 21 idle
Ntapn_idle$k dn_idle$k    tap$k   0        0    nmos_lvt l=20n nfin=4 m=21 \$ selector tap device, 21 idle
Cup_on$k     up_on$k      0 {3*0.15f*wire*cscale}
Cdn_on$k     dn_on$k      0 {3*0.15f*wire*cscale}
Cup_idle$k   up_idle$k    0 {21*0.15f*wire*cscale}
Cdn_idle$k   dn_idle$k    0 {21*0.15f*wire*cscale}
Csel_out$k   sel_out$k    0 {3*2f*wire*cscale}
TAP
    done
}

code_nets() {
    local k load bit
    for k in 0 1 2 3; do
        for load in t f; do
            for bit in 0 1 2 3 4 5 6; do
                echo -n "c$k$load$bit "
            done
        done
    done
    for load in t f; do
        for k in 0 1 2 3; do
            echo -n "c$k${load}7 "
        done
    done
}

lane_instance() {
    local k load bit
    echo "Xlane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7"
    for k in 0 1 2 3; do
        echo -n "+"
        for load in t f; do
            for bit in 0 1 2 3 4 5 6; do
                echo -n " c$k$load$bit"
            done
        done
        echo
    done
    echo "+ c0t7 c1t7 c2t7 c3t7 c0f7 c1f7 c2f7 c3f7"
    echo "+ every rst_n out0 out1 out2 out3 dec02 dec13 vdd_lane 0 lane"
}

waves="v(out0) v(out1) v(out2) v(out3) v(xlane.frame0) v(xlane.frame1) v(xlane.frame2)"
for net in $(code_nets); do
    waves+=" v($net)"
done

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

deck() {
    local step=$1
    cat > "$dir/$name.sp" <<DECK
* kinphase framed lane update, $name, $frequency Hz, step $direction
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/lane.spice

* supplies
Vdd      vdd      0 {vdd}
Vload    vddl     0 {vdd}
Vlane    vdd_lane 0 pwl(0 0 50p {vdd})

* taps
$(taps)
$(trunk)

* interleaver and controller reset
Vrst     rst_n    0 pwl(0 0 $(at $release) 0 $(at $release 20e-12) {vdd})

$controller

$(lane_instance)

.meas tran clock_fall when v(xlane.frame2)={vdd/2} fall=$moving_update td=$(at $release)
.tran 0.5p $stop 0 ${step}p

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt $waves
rusage all
quit
.endc
.end
DECK
}

deck $coarse_step
echo $coarse_step > "$dir/$name.step"
if ! ( cd "$dir" && simulate "$name" "$name.txt" ) 2> "$dir/$name.first_try"; then
    echo "rotator_frame.sh: repeating $name at a $fine_step ps maximum step" >&2
    mv "$dir/$name.log" "$dir/${name}_coarse.log"
    mv "$dir/$name.cpu" "$dir/${name}_coarse.cpu"
    deck $fine_step
    echo $fine_step > "$dir/$name.step"
    ( cd "$dir" && simulate "$name" "$name.txt" )
fi

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
# The judged cycles start half a period before out0's rise, two cycles
# before the one whose clock edge moves the codes.

clock=$(value "$dir/$name.log" clock_fall)
[[ $clock =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "clock_fall is missing from $dir/$name.log"
from=$(awk -v c=$clock -v t=$period -v n=$lead 'BEGIN { printf "%.6e", c - (n + 0.5) * t }')
cycles=$(awk -v f=$from -v s=$stop -v t=$period 'BEGIN { printf "%d", (s - f) / t - 1.25 }')
buses=$(code_nets | tr -s ' ' ',' | sed 's/,$//')
"$kpmeas" frame --waves "$dir/$name.txt" --out out0,out1,out2,out3 --vdd "$SIGNOFF_VDD" --period $period \
    --from $from --cycles $cycles --ctrl xlane.frame2 --bus "$buses" --count xlane.frame0,xlane.frame1,xlane.frame2 \
    --to $stop > "$dir/${name}_measured.txt"

# A margin run also lists each period of out0 from the judged start, in ps
# and in codes off the input's period.
periods() {
    "$kpmeas" edges --waves "$dir/$name.txt" --signal "v(out0)" --vdd "$SIGNOFF_VDD" |
        awk -v from=$from -v t=$period '
            $1 == "edge" && $3 >= from { if (last != "") { n++; p = $3 - last
                printf "period_%02d_ps = %.3f\nperiod_%02d_codes = %.2f\n", n, p * 1e12, n, (p - t) / (t / 128) }
                last = $3 }
            END { if (n < 2) { print "rotator_frame.sh: fewer than two out0 periods" > "/dev/stderr"; exit 1 } }'
}

{
    cat "$dir/${name}_measured.txt"
    [ $direction != margin ] || periods
    echo "controller_clock_s = $clock"
    echo "judged_cycles = $cycles"
    echo "frequency_hz = $frequency"
    echo "direction = $direction"
    echo "run_cpu_s = $(cat "$dir/$name.cpu")"
    echo "run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$dir/$name.log")"
    echo "run_max_step_ps = $(cat "$dir/$name.step")"
    [ ! -f "$dir/${name}_coarse.cpu" ] || echo "stopped_run_cpu_s = $(cat "$dir/${name}_coarse.cpu")"
} > "$dir/${name}_figures.txt"
cat "$dir/${name}_figures.txt"
