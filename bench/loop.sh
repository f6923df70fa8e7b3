#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# loop.sh              closed DLL and one lane on transistors
# ---------------------------------------------------------------------------
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR as signoff sets them
# (bench/run.sh sets the same for hand runs) and prints the loop figures.
set -euo pipefail

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "loop.sh: $kpmeas is not built (make tools)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz. Preset holds vctrl at vdd (minimum delay) for four cycles, arm
# rises in the middle of cycle 6 and the arming flop picks it up on the
# next in_n edge. The settling allowance is 5/beta_min cycles with the
# smallest beta that the design allows (0.1), and 32 cycles are judged.

period=312.5e-12
band=${SIGNOFF_BAND:-1}
pump=${SIGNOFF_PUMP:-1}
flip=${SIGNOFF_FLIP:-0}
beta_min=0.1
judged=32
settle=$(awk -v b=$beta_min 'BEGIN { printf "%d", int(5 / b + 0.999) }')
cycles=$((6 + settle + judged + 2))
t_arm=$(awk -v t=$period 'BEGIN { printf "%.6e", 5.5 * t }')
t_stop=$(awk -v t=$period -v n=$cycles 'BEGIN { printf "%.6e", n * t }')
t_judge=$(awk -v t=$period -v n=$((cycles - judged - 1)) 'BEGIN { printf "%.6e", n * t }')
t_lane=$(awk -v t=$period -v n=$((cycles - 8)) 'BEGIN { printf "%.6e", n * t }')

b0=$(( band & 1 ))
b1=$(( (band >> 1) & 1 ))
ip0=$(( pump & 1 ))
ip1=$(( (pump >> 1) & 1 ))
ck_p=ck_p
ck_n=ck_n
if [ "$flip" = 1 ]; then
    ck_p=ck_n
    ck_n=ck_p
fi

# lane codes 8, 40, 72, 104: quarter-period spacing, interpolator mid-way
code_bits() {
    local code=$1 bit out=""
    for bit in 0 1 2 3 4 5 6; do
        if (( (code >> bit) & 1 )); then out+=" vdd"; else out+=" vss"; fi
    done
    echo "$out"
}
lane_codes=""
for code in 8 40 72 104; do
    bits=$(code_bits $code)
    lane_codes+="+$bits$bits"$'\n'
done

level() { (( $1 )) && echo vdd || echo vss; }

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

cat > "$dir/loop.sp" <<DECK
* kinphase closed loop with one lane, 3.2 GHz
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

* sequencer stand-in: preset, reset release, arm
Vpreset preset 0 pwl(0 {vdd} $(awk -v t=$period 'BEGIN { printf "%.6e {vdd} %.6e 0", 4 * t, 4 * t + 20e-12 }'))
Vrst    rst_n  0 pwl(0 0 $(awk -v t=$period 'BEGIN { printf "%.6e 0 %.6e {vdd}", 2 * t, 2 * t + 20e-12 }'))
Varm    arm    0 pwl(0 0 $t_arm 0 $(awk -v t=$t_arm 'BEGIN { printf "%.6e", t + 20e-12 }') {vdd})

* DLL
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ $(level $b0) $(level $b1) $(level $ip0) $(level $ip1) vdd preset arm rst_n
+ q2 q6 early low high div0 div1 div2 vdd 0 dll

* lane 0
Xlane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
$lane_codes+ vdd rst_n out0 out1 out2 out3 vdd 0 lane

* lanes 1 to 3 as their 24 selectors each tap sees, three on each code
$(for c in 0 1 2 3 4 5 6 7; do
    sel=""
    for i in 0 1 2 3 4 5 6 7; do if [ $i = $c ]; then sel+=" vddl"; else sel+=" 0"; fi; done
    echo "Xload$c tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7$sel load_out$c vddl 0 lane_sel8 mult=3"
    echo "Cload$c load_out$c 0 {3*2f*wire*cscale}"
done)

* trunk wire, 24 fF plus 0.15 fF a lane
$(for i in 0 1 2 3 4 5 6 7; do echo "Ctrunk$i tap$i 0 {24.6f*wire*cscale}"; done)

* DLL controller outputs
$(for net in q2 q6 early low high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)
$(for net in out0 out1 out2 out3; do echo "C$net $net 0 {2.5f*wire*cscale}"; done)

.ic v(xdll.vctrl)={vdd}
.tran 0.5p $t_stop 0 2p
.meas tran supply avg i(Vdd) from=$t_judge to=$t_stop
.meas tran vctrl_end find v(xdll.vctrl) at=$t_stop

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xdll.in_p) v(xdll.in_n) v(xdll.line_out) v(xdll.vctrl) v(out0) v(out1) v(out2) v(out3) v(xdll.up) v(xdll.dn)
rusage all
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
TIMEFORMAT=%U
{ time ngspice -b loop.sp > loop.log 2>&1 ; } 2> cpu.txt || { echo "loop.sh: ngspice failed, see $dir/loop.log" >&2; exit 1; }
if grep -qiE '^error|simulation\(s\) aborted|timestep too small|singular matrix' loop.log; then
    echo "loop.sh: ngspice reported a fault, see $dir/loop.log" >&2
    exit 1
fi
[ -s waves.txt ] || { echo "loop.sh: no waveform written" >&2; exit 1; }
supply=$(awk '/^supply *=/ { print $3 }' loop.log)
[ -n "$supply" ] || { echo "loop.sh: supply current measure missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

"$kpmeas" loop --waves waves.txt --ref xdll.in_n --fb xdll.line_out --start xdll.in_p \
    --period $period --vdd "$SIGNOFF_VDD" --arm "$t_arm" --judged $judged > loop_figures.txt
"$kpmeas" lane --waves waves.txt --out out0,out1,out2,out3 \
    --period $period --vdd "$SIGNOFF_VDD" --from "$t_lane" > lane_figures.txt
cat loop_figures.txt
sed 's/^/lane_/' lane_figures.txt
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "power_mw = %.4f\n", -i * v * 1e3 }'
awk '/Transient timepoints/ { print "time_points = " $4 } /Transient iterations =/ { print "iterations = " $4 }' loop.log
echo "cpu_seconds = $(cat cpu.txt)"
echo "band = $band"
echo "pump_setting = $pump"
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER"
