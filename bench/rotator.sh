#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# rotator.sh           lane phase over all 128 codes, DLL in lock
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "rotator.sh: $kpmeas is not built (make tools)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz. One deck holds the DLL, the whole lane and the tap devices of the
# other three lanes' selectors. The lane's registers load every cycle, and
# shifter k steps one code a cycle from 32k to 32k + 32, so the four
# shifters cover the 128 codes together and the outputs stay in quadrature.
# Shifter 3 ends on the wrap to code 0. The boundary codes, read by two
# shifters, give the offsets that join the four segments into one curve.
#
# The sweep is split in time into two parts, each a run of the whole deck
# from its own start, so that no run is longer than 15 minutes: the first
# run steps shifter k from 32k to 32k + 16 and the second from 32k + 16 to
# 32k + 32, and the joins also take out the difference between the runs.
# The last code of every segment is held for a second cycle and measured on
# it, because at ss the first edge after a load that changes code bit 5
# (codes 32, 64, 96 and 0) comes 8 to 10 ps late. The bench prints that
# first edge's lateness as last_code_settling_ps, and the same curve with
# every code read on its first edge after its load under first_edge_ names,
# which no row judges.
#
# The DLL's band and pump setting are static, at the corner's band and the
# product's pump table. vctrl comes from a DLL-only pre-run started at the
# window's fast end, extrapolated to its limit from three cycle averages.
# Each sweep run starts from a DC solution with vctrl held by .ic, and the
# detector is armed on the in_n edge of cycle 3, after the bias has settled.
# The taps still move by about 1.7 ps against the input clock up to cycle 4
# and settle within 0.1 ps by cycle 6, where the sweep starts.
#
# The lane has no DC solution (design note "No operating point for the
# whole lane"), so its supply, every and its code buses start at zero and
# ramp up over 50 ps, and the interleaver is held in reset for two cycles.
# Each bus changes three eighths of a period after its register's load
# (out_(k+1) rising), rather than a quarter, because the write pulse stays
# open up to 100 ps after the load edge (ss, doubled wires). The change
# still falls in the shifter's idle window, away from its edge, and leaves
# five eighths of a period to the next load. The bench places the changes
# from the clock-to-out0 delay at code 0 measured at each corner, and
# kpmeas checks them against the outputs (bus_hold_ps, bus_setup_ps).
# Doubled wire loads made that delay 49.5 ps longer at ss, and the same
# increase a unit of wire is assumed at the other corners.
#
# Runs take a 3 ps maximum step and are repeated at 2 ps if one aborts.

# Framed updates: the lane controller moves every shifter by two codes in
# one update at 3.2 GHz (up) and at 4.0 GHz (down, across a tap), each a run
# of bench/rotator_frame.sh beside the sweep. extra_edges is the worst of
# the sweep and both framed runs.

period=312.5e-12
case $SIGNOFF_CORNER in
    ss) band=0 delay=247e-12 ;;
    ff) band=2 delay=150e-12 ;;
    *)  band=1 delay=183e-12 ;;
esac
band=${SIGNOFF_BAND:-$band}
delay=$(awk -v d=$delay -v w="${SIGNOFF_WIRE:-1}" 'BEGIN { printf "%.6e", d + (w - 1) * 49.5e-12 }')
# The ff parts took up to 804 CPU s of the 900 allowed a run when split in
# two (design note "Rotator deck over the 15-minute limit at tt"), so ff
# splits in four.
case $SIGNOFF_CORNER in
    ff) parts=4 ;;
    *)  parts=2 ;;
esac
parts=${SIGNOFF_PARTS:-$parts}
vctrl_given=${SIGNOFF_VCTRL:-}
coarse_step=3
fine_step=2
# Newton tolerances stay at ngspice's defaults: in the study of the design
# note "Time step of the loop bench" the relaxed setting stopped the ff
# pre-run at both steps
tolerances=""
start=0.8
arm=3.25
release=2
lead=6
last_hold=2
prerun_cycles=32
bus_edge=20e-12
least_bus_margin=105

case $parts in
    1|2|4) ;;
    *) echo "rotator.sh: parts must be 1, 2 or 4" >&2; exit 1 ;;
esac
codes=$(( 32 / parts + 1 ))

# pump setting of the band in the product's reset table
pump_table=$(sed -n "s/^ *localparam logic \[31:0\] DLL_PUMP_RESET *= *32'h\([0-9A-Fa-f_]*\);.*/\1/p" \
    "$root/rtl/kinphase_pkg.sv" | tr -d _)
[ -n "$pump_table" ] || { echo "rotator.sh: DLL_PUMP_RESET missing from rtl/kinphase_pkg.sv" >&2; exit 1; }
pump=${SIGNOFF_PUMP:-$(( (16#$pump_table >> (2 * band)) & 3 ))}

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
level() { (( $1 )) && echo vdd || echo 0; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

# step 0's clock edge, the middle of the source's 25 ps rise
clock=$(at $lead 12.5e-12)
from=$(awk -v c=$clock -v d=$delay -v t=$period 'BEGIN { printf "%.6e", c + d - t / 4 }')
bus=$(awk -v c=$clock -v d=$delay -v t=$period 'BEGIN { printf "%.6e", c + d - 1.375 * t - t / 64 }')
stop=$(awk -v f=$from -v t=$period -v n=$codes -v h=$last_hold \
    'BEGIN { printf "%.6e", f + (128 + 4) * t / 128 + (n - 1 + h) * t }')

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

dll_instance() {
    cat <<CIRCUIT
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ $(level $(( band & 1 ))) $(level $(( band >> 1 & 1 ))) $(level $(( pump & 1 ))) $(level $(( pump >> 1 & 1 ))) vdd 0 arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd 0 dll
$(for net in q2 q6 early low high lock_low lock_high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)
$(for k in 0 1 2 3 4 5 6 7; do echo "Ctrunk$k tap$k 0 {24.6f*wire*cscale}"; done)
CIRCUIT
}

# trunk_load LANES: tap devices of the selectors of LANES lanes on every tap.
# As in line_mc, one selector a lane selects each tap on average and drives
# its output node, and the idle ones keep their drains at the rails, so
# their switch devices are left out.
trunk_load() {
    local lanes=$1 idle=$(( 7 * $1 )) k
    for k in 0 1 2 3 4 5 6 7; do
        cat <<TAP

Ntapp_on$k    up_on$k    tap$k   vddl    vddl pmos_lvt l=20n nfin=4 m=$lanes  \$ selector tap device, one selecting a lane
Nswp_on$k     sel_out$k  0       up_on$k vddl pmos_lvt l=20n nfin=4 m=$lanes  \$ selector switch, on
Nswn_on$k     sel_out$k  vddl    dn_on$k 0    nmos_lvt l=20n nfin=4 m=$lanes  \$ selector switch, on
Ntapn_on$k    dn_on$k    tap$k   0       0    nmos_lvt l=20n nfin=4 m=$lanes  \$ selector tap device, one selecting a lane
Ntapp_idle$k  up_idle$k  tap$k   vddl    vddl pmos_lvt l=20n nfin=4 m=$idle \$ selector tap device, seven idle a lane
Ntapn_idle$k  dn_idle$k  tap$k   0       0    nmos_lvt l=20n nfin=4 m=$idle \$ selector tap device, seven idle a lane
Cup_on$k      up_on$k    0 {$lanes*0.15f*wire*cscale}
Cdn_on$k      dn_on$k    0 {$lanes*0.15f*wire*cscale}
Cup_idle$k    up_idle$k  0 {$idle*0.15f*wire*cscale}
Cdn_idle$k    dn_idle$k  0 {$idle*0.15f*wire*cscale}
Csel_out$k    sel_out$k  0 {$lanes*2f*wire*cscale}
TAP
    done
}

# first_code PART K: shifter K's first code in PART
first_code() { echo $(( 32 * $2 + $1 * 32 / parts )); }

# code bit BIT of shifter K in PART as PWL points: the preset code from the
# ramp, then one step a cycle, each change on the same pitch as the code
code_points() {
    awk -v k="$2" -v bit="$3" -v first="$(first_code "$1" "$2")" -v n=$codes -v bus=$bus -v t=$period \
        -v e=$bus_edge 'BEGIN {
        previous = int(first / 2 ^ bit) % 2
        out = sprintf("0 0 50p {%d*vdd}", previous)
        for (step = 1; step < n; step++) {
            level = int(((first + step) % 128) / 2 ^ bit) % 2
            change = bus + (first + step) * t / 128 + step * t
            out = out sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", change - e / 2, previous, change + e / 2, level)
            previous = level
        }
        print out
    }'
}

# code_buses PART
code_buses() {
    local k bit
    for k in 0 1 2 3; do
        for bit in 0 1 2 3 4 5 6; do
            echo "Vc${k}f$bit c${k}f${bit}_src 0 pwl($(code_points "$1" $k $bit))"
            echo "Rc${k}f$bit c${k}f${bit}_src c${k}f$bit {1k*rscale}"
            echo "Cc${k}f$bit c${k}f$bit 0 {1f*wire*cscale}"
        done
    done
}

lane_instance() {
    local k bit
    echo "Xlane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7"
    for k in 0 1 2 3; do
        echo "+ 0 0 0 0 0 0 0 $(for bit in 0 1 2 3 4 5 6; do echo -n "c${k}f$bit "; done)"
    done
    echo "+ 0 0 0 0 0 0 0 0"
    echo "+ vdd_lane rst_n out0 out1 out2 out3 dec02 dec13 vdd_lane 0 lane"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# deck NAME VCTRL STOP BODY MEASURES WAVES STEP

deck() {
    local name=$1 vctrl=$2 stop=$3 body=$4 measures=$5 waves=$6 step=$7
    cat > "$dir/$name.sp" <<DECK
* kinphase rotator, $name run, 3.2 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/dll.spice
.include $root/spice/lane.spice

* supplies
Vdd      vdd      0 {vdd}
Vload    vddl     0 {vdd}
Vlane    vdd_lane 0 pwl(0 0 50p {vdd})

* input clock, differential, 25 ps edges through 100 ohm
Vck_p  ck_p_src 0 pulse(0 {vdd} 0 25p 25p {$period/2-25p} $period)
Vck_n  ck_n_src 0 pulse({vdd} 0 0 25p 25p {$period/2-25p} $period)
Rck_p  ck_p_src ck_p 100
Rck_n  ck_n_src ck_n 100

* reset release and arm
Vrst    rst_n  0 pwl(0 0 $(at $release) 0 $(at $release 20e-12) {vdd})
Varm    arm    0 pwl(0 0 $(at $arm) 0 $(at $arm 20e-12) {vdd})

$body

.ic v(vctrl)=$vctrl
.tran 0.5p $stop 0 ${step}p
$measures

.control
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

# average NAME CYCLE: vctrl over one cycle
average() { echo ".meas tran $1 avg v(vctrl) from=$(at $2) to=$(at $(( $2 + 1 )))"; }

measured() {
    local number
    number=$(value "$dir/$1.log" "$2")
    [[ $number =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] ||
        { echo "rotator.sh: $2 is missing from $dir/$1.log" >&2; exit 1; }
    echo "$number"
}

# solve NAME VCTRL STOP BODY MEASURES WAVES: deck and run, at the coarse
# step and at the fine one if that aborts. A run whose operating point
# fails at both is repeated at the fine step with a 1 Tohm shunt on every
# node: at ss with doubled wire loads gmin and source stepping both failed
# on the sweep decks with the lane unpowered, and source stepping passes
# with the shunt, which leaks 0.7 pA at vdd.
solve() {
    local name=$1
    deck "$@" $coarse_step
    echo $coarse_step > "$dir/$name.step"
    ( cd "$dir" && simulate "$name" "$name.txt" ) 2> "$dir/$name.first_try" && return
    echo "rotator.sh: repeating $name at a $fine_step ps maximum step" >&2
    mv "$dir/$name.log" "$dir/${name}_coarse.log"
    mv "$dir/$name.cpu" "$dir/${name}_coarse.cpu"
    deck "$@" $fine_step
    echo $fine_step > "$dir/$name.step"
    ( cd "$dir" && simulate "$name" "$name.txt" ) 2> "$dir/$name.second_try" && return
    grep -q "Transient op failed" "$dir/$name.log" || { cat "$dir/$name.second_try" >&2; return 1; }
    echo "rotator.sh: repeating $name with a shunt on every node, since its operating point failed" >&2
    mv "$dir/$name.log" "$dir/${name}_fine.log"
    mv "$dir/$name.cpu" "$dir/${name}_fine.cpu"
    deck "$@" $fine_step
    sed -i '1a .options rshunt=1e12' "$dir/$name.sp"
    echo $fine_step > "$dir/$name.step"
    touch "$dir/$name.shunt"
    ( cd "$dir" && simulate "$name" "$name.txt" )
}

# ---------------------------------------------------------------------------
# Job pool
# ---------------------------------------------------------------------------
# launch NAME COMMAND...: runs COMMAND in the background into NAME.out, with
# at most $pool at once, one ngspice each. finish waits for all of them and
# ends the bench on any failure.

pool=$(( parts + 3 ))
declare -A running=()
failed=()
reap() {
    local pid status=0
    wait -n -p pid "${!running[@]}" || status=$?
    (( status == 0 )) || failed+=("${running[$pid]}")
    unset "running[$pid]"
}
launch() {
    local name=$1
    shift
    (( ${#running[@]} < pool )) || reap
    "$@" > "$dir/$name.out" 2>&1 &
    running[$!]=$name
}
# await NAME: waits for NAME alone and ends the bench if it failed
await() {
    local pid status=0
    for pid in "${!running[@]}"; do
        [ "${running[$pid]}" = "$1" ] || continue
        wait "$pid" || status=$?
        unset "running[$pid]"
        (( status == 0 )) && return 0
        echo "rotator.sh: $1 failed:" >&2
        cat "$dir/$1.out" >&2
        exit 1
    done
}
finish() {
    local name
    while (( ${#running[@]} )); do
        reap
    done
    (( ${#failed[@]} )) || return 0
    for name in "${failed[@]}"; do
        echo "rotator.sh: $name failed:" >&2
        cat "$dir/$name.out" >&2
    done
    exit 1
}

# ---------------------------------------------------------------------------
# Pre-runs
# ---------------------------------------------------------------------------
# The DLL with the selector tap devices of all four lanes, from the fast
# end. Late in the run its vctrl approaches lock geometrically, and the
# limit is taken from the averages of three cycles; a ratio outside 0 to 0.9
# means no clean decay, and then the last average is used.

# prerun NAME: the pre-run, its vctrl limit in NAME.vctrl
prerun() {
    solve "$1" "{$start*vdd}" "$(at $prerun_cycles)" "$(dll_instance; trunk_load 4)" \
        "$(average first $((prerun_cycles - 7)); average middle $((prerun_cycles - 4)); average last $((prerun_cycles - 1)))" \
        "v(vctrl)"
    awk -v a="$(measured "$1" first)" -v b="$(measured "$1" middle)" -v c="$(measured "$1" last)" 'BEGIN {
        ratio = (b != a) ? (c - b) / (b - a) : -1
        if (ratio > 0 && ratio <= 0.9) c += (c - b) * ratio / (1 - ratio)
        printf "%.6e\n", c }' > "$dir/$1.vctrl"
}

launch frame32 bash "$root/bench/rotator_frame.sh" frame32 3.2e9 up
launch frame40 bash "$root/bench/rotator_frame.sh" frame40 4.0e9 down
[ -n "$vctrl_given" ] || { launch prerun prerun prerun; await prerun; }
vctrl=${vctrl_given:-$(cat "$dir/prerun.vctrl")}

# ---------------------------------------------------------------------------
# Sweep runs
# ---------------------------------------------------------------------------

judged_last=$(awk -v s=$stop -v t=$period 'BEGIN { printf "%d", s / t - 1 }')
sweep_part() {
    solve sweep$1 "$vctrl" "$stop" "$(dll_instance; trunk_load 3; echo; code_buses "$1"; echo; lane_instance)" \
        "$(average vctrl_first $lead; average vctrl_last $judged_last)" \
        "v(out0) v(out1) v(out2) v(out3) v(vctrl) v(tap0) v(tap4) v(xlane.s0) v(xlane.s1) v(xlane.s2) v(xlane.s3)"
}

for part in $(seq 0 $((parts - 1))); do
    launch sweep$part sweep_part "$part"
done
finish

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

waves=""
firsts=""
for part in $(seq 0 $((parts - 1))); do
    waves+="${waves:+,}$dir/sweep$part.txt"
    for k in 0 1 2 3; do
        firsts+="${firsts:+,}$(( $(first_code $part $k) % 128 ))"
    done
done
"$kpmeas" rotator --waves "$waves" --out out0,out1,out2,out3 --vdd "$SIGNOFF_VDD" --period $period \
    --clock "$clock" --from "$from" --codes $codes --first "$firsts" --bus "$bus" --load next \
    --last-hold $last_hold --judge held > "$dir/rotator_figures.txt"
"$kpmeas" rotator --waves "$waves" --out out0,out1,out2,out3 --vdd "$SIGNOFF_VDD" --period $period \
    --clock "$clock" --from "$from" --codes $codes --first "$firsts" --last-hold $last_hold --judge first \
    > "$dir/rotator_first_edge.txt"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# figure FILE NAME
figure() {
    local number
    number=$(value "$dir/$1" "$2")
    [ -n "$number" ] || { echo "rotator.sh: $2 is missing from $1" >&2; exit 1; }
    echo "$number"
}

for side in hold setup; do
    margin=$(figure rotator_figures.txt bus_${side}_ps)
    awk -v m="$margin" -v least=$least_bus_margin 'BEGIN { exit !(m >= least) }' || {
        echo "rotator.sh: a code bus's $side time was $margin ps (at least $least_bus_margin ps is needed)," \
            "so the clock-to-out0 delay of the run plan is off" >&2
        exit 1
    }
done

for name in min_step_ps inl_ps; do
    echo "$name = $(figure rotator_figures.txt $name)"
done
sweep_extra=$(figure rotator_figures.txt extra_edges)
frame32_extra=$(figure frame32_figures.txt extra_edges)
frame40_extra=$(figure frame40_figures.txt extra_edges)
echo "sweep_extra_edges = $sweep_extra"
echo "extra_edges = $(printf '%s\n' "$sweep_extra" "$frame32_extra" "$frame40_extra" | sort -n | tail -1)"
grep -vE '^(min_step_ps|inl_ps|extra_edges|code_[0-9]+_ps) ' "$dir/rotator_figures.txt" | sed 's/^/sweep_/'
for name in min_step_ps min_step_code inl_ps dnl_ps dnl_code join_closure_ps; do
    echo "first_edge_$name = $(figure rotator_first_edge.txt $name)"
done
for run in frame32 frame40; do
    grep -vE '^(run_|stopped_run_)' "$dir/${run}_figures.txt" | sed "s/^/${run}_/"
done
for part in $(seq 0 $((parts - 1))); do
    awk -v a="$(measured sweep$part vctrl_first)" -v b="$(measured sweep$part vctrl_last)" -v p=$part \
        'BEGIN { printf "sweep%d_vctrl_drift_mv = %.3f\n", p, (b - a) * 1e3 }'
done

echo "vctrl_start_v = $vctrl"
echo "band = $band"
echo "pump_setting = $pump"
echo "parts = $parts"
runs=""
[ -n "$vctrl_given" ] || runs="prerun"
for part in $(seq 0 $((parts - 1))); do
    runs+=" sweep$part"
done
for run in frame32 frame40; do
    sed -n 's/^run_/'"$run"'_run_/p; s/^stopped_run_/'"$run"'_stopped_run_/p' "$dir/${run}_figures.txt"
done
for run in $runs; do
    echo "${run}_run_cpu_s = $(cat "$dir/$run.cpu")"
    echo "${run}_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$dir/$run.log")"
    echo "${run}_run_max_step_ps = $(cat "$dir/$run.step")"
    echo "${run}_run_shunt = $([ -f "$dir/$run.shunt" ] && echo 1 || echo 0)"
    [ ! -f "$dir/${run}_coarse.cpu" ] || echo "${run}_stopped_run_cpu_s = $(cat "$dir/${run}_coarse.cpu")"
    [ ! -f "$dir/${run}_fine.cpu" ] || echo "${run}_stopped_fine_run_cpu_s = $(cat "$dir/${run}_fine.cpu")"
done
echo "code curve: $dir/rotator_figures.txt"
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER, wire = ${SIGNOFF_WIRE:-1}"
