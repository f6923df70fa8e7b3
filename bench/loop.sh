#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# loop.sh              closed DLL and one lane on transistors
# ---------------------------------------------------------------------------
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
# arming flop picks it up on the next reference edge. The settling allowance is
# 5/beta_min cycles with beta_min = 0.1, the least beta along the lock path.
# step is the maximum time step in ps. Against 1 ps, 2 ps moves the loop
# figures by under 0.03 ps, and 4 ps aborts on a clock edge. from names an
# earlier run's folder, whose lock run state then starts a hold run alone.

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
step=${SIGNOFF_STEP:-2}
from=${SIGNOFF_FROM:-}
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
# deck NAME INITIAL ARM_CYCLE STOP_CYCLE JUDGE_CYCLE WITH_LANE
# INITIAL is the deck's initial-condition line, and an ARM_CYCLE of 0 holds
# the detector armed from the start.

deck() {
    local name=$1 initial=$2 arm=$3 stop=$4 judge=$5 lane=$6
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
$(if [ "$arm" = 0 ]; then
    echo "Varm    arm    0 {vdd}"
else
    echo "Varm    arm    0 pwl(0 0 $(at $arm) 0 $(at $arm 20e-12) {vdd})"
fi)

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

$initial
.tran 0.5p $(at $stop) 0 ${step}p uic
.meas tran supply avg i(Vdd) from=$(at $judge) to=$(at $stop)
.meas tran vctrl_end avg v(vctrl) from=$(at $((stop - 1))) to=$(at $stop)

.control
set wr_singlescale
set wr_vecnames
run
$([ "$name" = lock ] && echo "wrnodev lock.ic")
wrdata $name.txt v(xdll.line_in) v(xdll.line_in_n) v(xdll.line_out) v(vctrl) $([ "$lane" = 1 ] && echo "v(out0) v(out1) v(out2) v(out3)") $([ "$name" = lock ] && echo "v(xdll.xpfd.armed_n)")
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
# Model beside the lock run
# ---------------------------------------------------------------------------
# kpmodel is built and the model's tables are characterised at this corner
# while the lock run simulates. The characterisation runs two ngspice at a
# time, so that with the lock or hold run no more than three run at once.
# A failed bench stops the model's job and every process under it.

model_dir=$dir/model
model_job=""

# descendants PID: every process below PID, deepest first
descendants() {
    local child
    for child in $(ps -o pid= --ppid "$1"); do
        descendants "$child"
        echo "$child"
    done
}

stop_model() {
    [ -n "$model_job" ] || return 0
    local pid
    for pid in $(descendants "$model_job") "$model_job"; do
        kill "$pid" 2> /dev/null || true
    done
}

if [ -z "$from" ]; then
    mkdir -p "$model_dir"
    if [ -z "${SPICE_USERINIT_DIR:-}" ] && [ -f "$dir/.spiceinit" ]; then
        export SPICE_USERINIT_DIR=$dir
    fi
    (
        cmake -S "$root/model" -B "$model_dir/kpmodel" -DCMAKE_BUILD_TYPE=Release > "$model_dir/configure.log" 2>&1 &&
            cmake --build "$model_dir/kpmodel" --target kpmodel -j 1 > "$model_dir/build.log" 2>&1 ||
            { echo "loop.sh: kpmodel did not build, see $model_dir" >&2; exit 1; }
        SIGNOFF_DIR=$model_dir CHARACTERISE_JOBS=2 bash "$root/bench/characterise.sh" > "$model_dir/characterise.txt"
    ) &
    model_job=$!
    trap stop_model EXIT
fi

# ---------------------------------------------------------------------------
# Lock run
# ---------------------------------------------------------------------------
# Lane 0's interpolators, registers, interleaver and divider are left out to
# halve the CPU time. The 32 selectors on the taps are the whole macro's
# trunk load. The run stops on a whole cycle, so that its node voltages
# (lock.ic) line up with the input clock's phase at the hold run's start.

if [ -z "$from" ]; then
    lock_stop=$((6 + settle + judged + 2))
    deck lock ".ic v(vctrl)={$start*vdd}" 5.5 $lock_stop $((lock_stop - judged - 1)) 0
    ( cd "$dir" && simulate lock lock.txt )
    judge lock 5.5 $judged
    state=$dir/lock.ic
else
    state=$(cd "$from" && pwd)/lock.ic
fi
[ -s "$state" ] || { echo "loop.sh: no lock run state in $state" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Hold run
# ---------------------------------------------------------------------------
# The whole deck starts from the lock run's last node voltages. uic starts
# the models' internal nodes at zero, which ngspice will not set, so the
# line's first edges come 20 to 75 ps late and take about five cycles to
# recover. The detector is therefore armed in cycle 5.5. vctrl moves before
# arming, through the first time point and a pump pulse as the line
# recovers. A probe run up to the arming time measures that shift, and the
# hold run starts vctrl back by it, so that the detector is armed at the lock
# run's vctrl. Lane 0 starts from zero, its reset is released in cycle 2 and
# its figures are taken from cycle 8.

hold_arm=5.5
hold_stop=$((8 + held + 1))
vctrl_state=$(awk '$1 == ".ic" && $2 == "v(vctrl)" { print $4 }' "$state")
[ -n "$vctrl_state" ] || { echo "loop.sh: $state holds no vctrl" >&2; exit 1; }
deck hold ".include $dir/hold_start.ic" $hold_arm $hold_stop $((hold_stop - held - 1)) 1

# vctrl shift before arming
cp "$state" "$dir/hold_start.ic"
sed -e "s/^\.tran .*/.tran 0.5p $(at $hold_arm) 0 ${step}p uic/" -e '/^\.meas/d' \
    -e 's/^wrdata .*/wrdata hold_probe.txt v(vctrl)/' "$dir/hold.sp" > "$dir/hold_probe.sp"
( cd "$dir" && simulate hold_probe hold_probe.txt )
vctrl_shift=$(awk 'NR > 1 { v = $2 } END { print v - start }' start="$vctrl_state" "$dir/hold_probe.txt")
awk -v shift="$vctrl_shift" '$1 == ".ic" && $2 == "v(vctrl)" { $4 = sprintf("%.6f", $4 - shift) } { print }' \
    "$state" > "$dir/hold_start.ic"

( cd "$dir" && simulate hold hold.txt )
supply=$(value "$dir/hold.log" supply)
[ -n "$supply" ] || { echo "loop.sh: the hold run's supply current is missing" >&2; exit 1; }
judge hold $hold_arm $held
"$kpmeas" lane --waves "$dir/hold.txt" --out out0,out1,out2,out3 \
    --period $period --vdd "$SIGNOFF_VDD" --from "$(at $((hold_stop - held - 1)))" > "$dir/lane_figures.txt"

# ---------------------------------------------------------------------------
# Model against the lock run
# ---------------------------------------------------------------------------
# The model starts from the lock run's preset state: band, pump setting,
# vctrl, and the cycle whose reference edge armed the detector (armed_n
# falling after arm rises). Both sides are compared from their own first
# compared edge to the end of the lock run.

if [ -z "$from" ]; then
    wait "$model_job" || { echo "loop.sh: the model's build or characterisation failed, see $model_dir" >&2; exit 1; }
    model_job=""
    armed=$("$kpmeas" edges --waves "$dir/lock.txt" --signal xdll.xpfd.armed_n --vdd "$SIGNOFF_VDD" --fall |
        awk -v after="$(at 5.5)" '$1 == "edge" && $3 > after { print $3; exit }')
    [ -n "$armed" ] || { echo "loop.sh: the detector never armed in the lock run" >&2; exit 1; }
    arm_cycle=$("$kpmeas" edges --waves "$dir/lock.txt" --signal xdll.line_in --vdd "$SIGNOFF_VDD" |
        awk -v armed="$armed" '$1 == "edge" && $3 < armed { count++ } END { print count - 1 }')
    (( arm_cycle >= 0 )) || { echo "loop.sh: no line input edge before the arming edge" >&2; exit 1; }
    "$model_dir/kpmodel/kpmodel" step --tables "$model_dir/tables" --freq 3.2 --band $band --pump $pump \
        --vctrl "$(awk -v s=$start -v v="$SIGNOFF_VDD" 'BEGIN { print s * v }')" --arm-cycle $arm_cycle \
        --cycles $((lock_stop + 4)) --errors "$dir/model_errors.tsv" > "$dir/model_step.txt"
    "$kpmeas" compare --waves "$dir/lock.txt" --ref xdll.line_in_n --fb xdll.line_out --vdd "$SIGNOFF_VDD" \
        --from "$armed" --model "$dir/model_errors.tsv" > "$dir/compare_figures.txt"
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Lock and static error come from the lock run alone. The hold run gives
# power and the lane figures, and its drift shows whether its loop had
# settled over the cycles that they are taken from.

figure() {
    local number
    number=$(value "$dir/$1_figures.txt" "$2")
    [ -n "$number" ] || { echo "loop.sh: $2 is missing from the $1 run's figures" >&2; exit 1; }
    echo "$number"
}

if [ -z "$from" ]; then
    start_error=$(figure lock start_error_ps)
    lock_error=$(figure lock lock_error_ps)
    static_error=$(figure lock static_error_ps)
    vctrl_locked=$(value "$dir/lock.log" vctrl_end)
    echo "start_error_ps = $start_error"
    echo "lock_error_ps = $lock_error"
    echo "static_error_ps = $static_error"
    sed 's/^/lock_run_/' "$dir/lock_figures.txt"
    echo "vctrl_locked_v = $vctrl_locked"
    echo "model_error_pct = $(figure compare model_error_pct)"
    grep -v '^model_error_pct' "$dir/compare_figures.txt" | sed 's/^/model_compare_/'
    grep -E '^(first_compared_cycle|settled_error_ps|beta_median) ' "$dir/model_step.txt" | sed 's/^/model_/'
    echo "model_arm_cycle = $arm_cycle"
    grep '^characterise_' "$model_dir/characterise.txt"
else
    echo "hold run started from $state"
fi
drift=$(figure hold drift_ps)
echo "hold_run_drift_ps = $drift"
grep -E '^(start_error|lock_error|static_error|mean_error|span)_ps|^compared_edges' "$dir/hold_figures.txt" |
    sed 's/^/hold_run_/'
echo "hold_run_vctrl_v = $(value "$dir/hold.log" vctrl_end)"
awk -v shift="$vctrl_shift" 'BEGIN { printf "hold_run_start_shift_mv = %.3f\n", shift * 1e3 }'
sed 's/^/lane_/' "$dir/lane_figures.txt"
awk -v i="$supply" -v v="$SIGNOFF_VDD" 'BEGIN { printf "power_mw = %.4f\n", -i * v * 1e3 }'
echo "band = $band"
echo "pump_setting = $pump"
echo "settle_allowance_cycles = $settle"
echo "max_step_ps = $step"
runs="hold_probe hold"
[ -n "$from" ] || runs="lock $runs"
for run in $runs; do
    echo "${run}_run_cpu_s = $(cat "$dir/$run.cpu")"
    echo "${run}_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$dir/$run.log")"
done
echo "run folder: $dir"
[ -n "$from" ] || echo "model tables: $model_dir/tables"
echo "source: schematic, corner $SIGNOFF_CORNER"
[ -n "$from" ] || echo "source of model_error_pct: model, tables characterised from the schematic at $SIGNOFF_CORNER in this run"
