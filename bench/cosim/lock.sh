#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# lock.sh              transistor DLL locked by the controller from reset
# ---------------------------------------------------------------------------
# Run by hand: bench/run.sh cosim/lock CORNER
#
# The trunk's selectors are left out and only its wire remains, to keep the
# run under 15 CPU minutes. The taps hang off the line through their own
# buffers, so the selectors move the taps but hardly the loop.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/../simulate.sh"

root=$(cd "$here/../.." && pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "lock.sh: $kpmeas is not built (make tools)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz. The controller starts through the override at the loop bench's
# band for the corner, with pump setting 3 in every band and a window of
# four readings. vctrl starts mid-window and the controller's preset takes
# it to the fast end. The first div2 edge after reset is near input cycle 6,
# so lock in the first judged window comes at controller cycle 18.

period=312.5e-12
case $SIGNOFF_CORNER in
    ss) band=0 ;;
    ff) band=2 ;;
    *)  band=1 ;;
esac
window_log2=2
controller_stop=21
judged=32
stop=$((6 + 8 * controller_stop))
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6g", v / 2 }')

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }

"$here/build.sh" "$dir/cosim" override_band=$band pump_by_band=255 window_log2=$window_log2 > /dev/null

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

cat > "$dir/lock.sp" <<DECK
* kinphase DLL locked by the DLL controller through d_cosim, 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/dll.spice

Vdd vdd 0 {vdd}

* input clock, differential, 25 ps edges through 100 ohm
Vck_p  ck_p_src 0 pulse(0 {vdd} 0 25p 25p {$period/2-25p} $period)
Vck_n  ck_n_src 0 pulse({vdd} 0 0 25p 25p {$period/2-25p} $period)
Rck_p  ck_p_src ck_p 100
Rck_n  ck_n_src ck_n 100

* reset
Vrst rst_n 0 pwl(0 0 $(at 2) 0 $(at 2 20e-12) {vdd})

* DLL, controls from the controller
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ b0 b1 ip0 ip1 en preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd 0 dll
$(for net in q2 q6 early low high lock_low lock_high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)

* trunk wire, 24 fF plus 0.15 fF a lane
$(for i in 0 1 2 3 4 5 6 7; do echo "Ctrunk$i tap$i 0 {24.6f*wire*cscale}"; done)

$("$here/deck.sh" "$dir/cosim" "$SIGNOFF_VDD")

.ic v(vctrl)={0.5*vdd}
.tran 0.5p $(at $stop) 0 2p uic
.meas tran arm_time    when v(arm)=$half rise=1
.meas tran lock_time   when v(locked)=$half rise=1
.meas tran vctrl_arm   find v(vctrl) when v(arm)=$half rise=1
.meas tran vctrl_lock  find v(vctrl) when v(locked)=$half rise=1
.meas tran vctrl_end   avg v(vctrl) from=$(at $((stop - 1))) to=$(at $stop)

.control
set wr_singlescale
set wr_vecnames
run
eprvcd ctrl_clk ctrl_rst_n ctrl_band0 ctrl_band1 ctrl_pump0 ctrl_pump1 ctrl_bias_en ctrl_preset ctrl_arm ctrl_locked ctrl_loss ctrl_cal_fail > lock.vcd
wrdata lock.txt v(xdll.in_p) v(xdll.in_n) v(xdll.line_out) v(vctrl) v(low) v(high) v(lock_low) v(lock_high)
rusage all
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# 542 transistors, about 170 input cycles at 170 points a cycle: 10 to 11
# CPU minutes at 40 us a transistor and point

cd "$dir"
simulate lock lock.txt

value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' lock.log; }
for name in arm_time lock_time vctrl_arm vctrl_lock vctrl_end; do
    [ -n "$(value $name)" ] || { echo "lock.sh: measure $name missing" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 "$here/sequence.py" lock.vcd
"$kpmeas" loop --waves lock.txt --ref xdll.in_n --fb xdll.line_out --start xdll.in_p \
    --period $period --vdd "$SIGNOFF_VDD" --arm "$(value arm_time)" --judged $judged | sed 's/^/loop_/'
awk -v a="$(value arm_time)" -v l="$(value lock_time)" -v t=$period 'BEGIN {
    printf "arm_time_ns = %.3f\nlock_time_ns = %.3f\nlock_after_arm_cycles = %.1f\n", a * 1e9, l * 1e9, (l - a) / t }'
echo "vctrl_arm_v = $(value vctrl_arm)"
echo "vctrl_lock_v = $(value vctrl_lock)"
echo "vctrl_end_v = $(value vctrl_end)"
echo "band = $band"
echo "cpu_s = $(cat lock.cpu)"
echo "source: schematic DLL without trunk selectors, rtl/dll_ctrl.sv through Icarus, corner $SIGNOFF_CORNER"
