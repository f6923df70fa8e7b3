#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# line_mc.sh           tap spacing over seeded mismatch, closed DLL
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
mismatch=$root/bench/mismatch.py
[ -x "$kpmeas" ] || { echo "line_mc.sh: $kpmeas is not built (make tools)" >&2; exit 1; }
[ -f "$mismatch" ] || { echo "line_mc.sh: $mismatch is missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz, band and pump setting as in the loop bench. A seed moves the
# locked vctrl by up to about 50 mV at ss, more than the loop takes out in
# the cycles that the CPU budget leaves, so every seed runs twice:
#
#   nominal  no mismatch, from the window's fast end, gives a common start
#   pull     the seed from that start, and its vctrl extrapolated to lock
#   run      the seed from the extrapolated vctrl, settled and judged
#
# The nominal and pull runs leave out the selectors, because the tap
# buffers keep the trunk load off the line and the loop. SIGNOFF_VCTRL
# (volts) replaces the nominal run. SIGNOFF_MC_LIST (seed numbers joined by
# commas, such as 65,167,176) runs those seeds in place of 1 to
# SIGNOFF_MC_SEEDS, to repeat chosen seeds of a longer run by hand.
#
# Every run starts from a DC solution with vctrl held by .ic. For three
# cycles after that the bias settles under the switching load and the line
# runs up to 7 ps early, so the detector is armed on the in_n edge of cycle
# 3 to keep that out of vctrl. Runs take a 3 ps maximum step, which moved
# no spacing by more than 0.16 ps against 2 ps, and are repeated at 2 ps
# if one aborts.
#
# Newton from ngspice's zero start fails on every deck of this bench, and
# the gmin and source stepping that follow fail outright at some seeds, so
# every run starts from held nodes and node sets (see Start points).

period=312.5e-12
case $SIGNOFF_CORNER in
    ss) band=0 ;;
    ff) band=2 ;;
    *)  band=1 ;;
esac
band=${SIGNOFF_BAND:-$band}
pump=${SIGNOFF_PUMP:-3}
seeds=${SIGNOFF_MC_SEEDS:-16}
list=${SIGNOFF_MC_LIST:-}
jobs=${SIGNOFF_MC_JOBS:-16}
sigma=${SIGNOFF_MC_SIGMA:-0.015}
only=${SIGNOFF_MC_ONLY:-}
start=${SIGNOFF_START:-0.8}
vctrl_given=${SIGNOFF_VCTRL:-}
coarse_step=3p
fine_step=2p
arm=3.25
nominal_cycles=22
pull_cycles=15
settle=${SIGNOFF_MC_SETTLE:-6}
judged=8

if [ -n "$list" ]; then
    [ -z "${SIGNOFF_MC_SEEDS:-}" ] || { echo "line_mc.sh: give SIGNOFF_MC_SEEDS or SIGNOFF_MC_LIST, not both" >&2; exit 1; }
    [[ $list =~ ^[1-9][0-9]*(,[1-9][0-9]*)*$ ]] ||
        { echo "line_mc.sh: SIGNOFF_MC_LIST '$list' is not seed numbers joined by commas" >&2; exit 1; }
    seed_list=(${list//,/ })
    [ "$(printf '%s\n' "${seed_list[@]}" | sort -u | wc -l)" -eq ${#seed_list[@]} ] ||
        { echo "line_mc.sh: SIGNOFF_MC_LIST '$list' repeats a seed" >&2; exit 1; }
else
    [[ $seeds =~ ^[0-9]+$ ]] || { echo "line_mc.sh: SIGNOFF_MC_SEEDS '$seeds' is not a number" >&2; exit 1; }
    seed_list=($(seq 1 "$seeds"))
fi
(( ${#seed_list[@]} >= 2 )) || { echo "line_mc.sh: at least two seeds are needed" >&2; exit 1; }
(( jobs >= 1 )) || { echo "line_mc.sh: SIGNOFF_MC_JOBS must be at least 1" >&2; exit 1; }

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
level() { (( $1 )) && echo vdd || echo 0; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

levels=(--level "$root/spice/dll.spice")

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

cat > "$dir/dll_only.spice" <<CIRCUIT
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ $(level $(( band & 1 ))) $(level $(( band >> 1 & 1 ))) $(level $(( pump & 1 ))) $(level $(( pump >> 1 & 1 ))) vdd preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd 0 dll
$(for net in q2 q6 early low high lock_low lock_high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)
$(for k in 0 1 2 3 4 5 6 7; do echo "Ctrunk$k tap$k 0 {24.6f*wire*cscale}"; done)
CIRCUIT

# Each tap carries the tap-side branches of the 32 selectors of four lanes.
# Four of them select the tap and drive their output node, and the other 28
# are idle, with their switch devices off. Their drain nodes then stay at
# the rails, so the idle switch devices are left out.

{
    cat "$dir/dll_only.spice"
    for k in 0 1 2 3 4 5 6 7; do
        cat <<TAP

Ntapp_on$k    up_on$k    tap$k   vddl    vddl pmos_lvt l=20n nfin=4 m=4  \$ selector tap device, four selecting lanes
Nswp_on$k     sel_out$k  0       up_on$k vddl pmos_lvt l=20n nfin=4 m=4  \$ selector switch, on
Nswn_on$k     sel_out$k  vddl    dn_on$k 0    nmos_lvt l=20n nfin=4 m=4  \$ selector switch, on
Ntapn_on$k    dn_on$k    tap$k   0       0    nmos_lvt l=20n nfin=4 m=4  \$ selector tap device, four selecting lanes
Ntapp_idle$k  up_idle$k  tap$k   vddl    vddl pmos_lvt l=20n nfin=4 m=28 \$ selector tap device, 28 idle
Ntapn_idle$k  dn_idle$k  tap$k   0       0    nmos_lvt l=20n nfin=4 m=28 \$ selector tap device, 28 idle
Cup_on$k      up_on$k    0 {4*0.15f*wire*cscale}
Cdn_on$k      dn_on$k    0 {4*0.15f*wire*cscale}
Cup_idle$k    up_idle$k  0 {28*0.15f*wire*cscale}
Cdn_idle$k    dn_idle$k  0 {28*0.15f*wire*cscale}
Csel_out$k    sel_out$k  0 {4*2f*wire*cscale}
TAP
    done
} > "$dir/loaded.spice"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# sources: supplies, input clock and sequencer, shared by every deck
sources() {
    cat <<SOURCES
* supplies
Vdd      vdd  0 {vdd}
Vload    vddl 0 {vdd}

* input clock, differential, 25 ps edges through 100 ohm
Vck_p  ck_p_src 0 pulse(0 {vdd} 0 25p 25p {$period/2-25p} $period)
Vck_n  ck_n_src 0 pulse({vdd} 0 0 25p 25p {$period/2-25p} $period)
Rck_p  ck_p_src ck_p 100
Rck_n  ck_n_src ck_n 100

* sequencer stand-in: reset release, arm
Vpreset preset 0 0
Vrst    rst_n  0 pwl(0 0 $(at 1) 0 $(at 1 20e-12) {vdd})
Varm    arm    0 pwl(0 0 $(at $arm) 0 $(at $arm 20e-12) {vdd})
SOURCES
}

# deck FOLDER NAME VCTRL STOP_CYCLE MEASURES WAVES START STEP
deck() {
    local folder=$1 name=$2 vctrl=$3 stop=$4 measures=$5 waves=$6 start_file=$7 step=$8
    cat > "$folder/$name.sp" <<DECK
* kinphase line mismatch, $name run, 3.2 GHz
.include $SIGNOFF_HEADER
.include $folder/$name.spice

$(sources)

.ic v(vctrl)=$vctrl
.include $start_file
.tran 0.5p $(at $stop) 0 $step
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

# prepare FOLDER NAME SEED SIGMA TOP: the seed's own copy of the netlist and levels
# SIGNOFF_MC_ONLY (a regular expression of device paths) limits the mismatch
# to part of the deck, to find which block sets the spread.
prepare() {
    python3 "$mismatch" --seed "$3" --sigma "$4" --netlist "$SIGNOFF_NETLIST" "${levels[@]}" \
        --header "$SIGNOFF_HEADER" --top "$5" --out "$1/$2.spice" --draws "$1/$2_draws.txt" \
        ${only:+--only "$only"}
}

# measured FOLDER NAME MEASURE: one .meas result of a run, or the end of the bench
measured() {
    local number
    number=$(value "$1/$2.log" "$3")
    [ -n "$number" ] || { echo "line_mc.sh: $3 is missing from $1/$2.log" >&2; exit 1; }
    echo "$number"
}

# solve FOLDER NAME VCTRL STOP_CYCLE MEASURES WAVES START: deck and run,
# at the coarse step and at the fine one if that aborts
solve() {
    local folder=$1 name=$2
    deck "$@" $coarse_step
    echo ${coarse_step%p} > "$folder/$name.step"
    ( cd "$folder" && simulate "$name" "$name.txt" ) && return
    echo "line_mc.sh: repeating $folder/$name at $fine_step" >&2
    deck "$@" $fine_step
    echo ${fine_step%p} > "$folder/$name.step"
    ( cd "$folder" && simulate "$name" "$name.txt" )
}

# ---------------------------------------------------------------------------
# Start points
# ---------------------------------------------------------------------------
# Nothing decides the nodes below at the start. The six latches have not
# been clocked, so each has a metastable DC solution near vdd/2 besides its
# two states, and arm_b sits between two off devices, at a level that the
# seed's leakage sets anywhere between the rails. Every run holds them by
# .ic in a fixed state for its operating point (latch outputs low, arm_b
# high as after the first low phase of ref) and releases them at once, and
# the first sample, window or ref clock then sets them as in operation.
#
# The other nodes take node sets from the operating point of the same deck
# without mismatch, solved once a bench at the nominal vctrl with the held
# nodes tied to sources. From there Newton converges in a few iterations.

held=(
    q2                        0
    xdll.xsampler.q2_n        vdd
    q6                        0
    xdll.xsampler.q6_n        vdd
    high                      0
    xdll.xwindow.high_n       vdd
    low                       0
    xdll.xwindow.low_n        vdd
    lock_high                 0
    xdll.xwindow.lock_high_n  vdd
    lock_low                  0
    xdll.xwindow.lock_low_n   vdd
    xdll.xpfd.arm_b           vdd
)

# held_level LEVEL: 0 or vdd in volts
held_level() { [ "$1" = vdd ] && echo "$SIGNOFF_VDD" || echo 0; }

# start_point FOLDER NAME TOP VCTRL: .ic and .nodeset lines in FOLDER/NAME.start
start_point() {
    local folder=$1 name=$2 top=$3 vctrl=$4 i
    mkdir -p "$folder"
    prepare "$folder" "$name" 0 0 "$top"
    {
        echo "* kinphase line mismatch, $name start point"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $folder/$name.spice"
        echo
        sources
        echo "Vhold vctrl 0 $vctrl"
        for (( i = 0; i < ${#held[@]}; i += 2 )); do
            echo "Vheld$(( i / 2 )) ${held[i]} 0 $(held_level "${held[i + 1]}")"
        done
        echo
        echo ".control"
        echo "op"
        echo "print all > $name.op"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$folder/$name.sp"
    ( cd "$folder" && simulate "$name" "$name.op" )

    {
        for (( i = 0; i < ${#held[@]}; i += 2 )); do
            echo ".ic v(${held[i]})=$(held_level "${held[i + 1]}")"
        done
        awk -v held="${held[*]}" '
            BEGIN { n = split(held, field, " "); for (i = 1; i < n; i += 2) skip[field[i]] = 1 }
            NF != 3 || $2 != "=" { print "line_mc.sh: unparsed line in " FILENAME ": " $0 > "/dev/stderr"; bad = 1; exit }
            $1 ~ /#/ || $1 == "vctrl" { next }
            $1 in skip { found[$1] = 1; next }
            { printf ".nodeset v(%s)=%s\n", $1, $3; count++ }
            END {
                for (node in skip) if (!(node in found)) {
                    print "line_mc.sh: no node " node " in " FILENAME > "/dev/stderr"
                    bad = 1
                }
                if (!count) { print "line_mc.sh: no node voltages in " FILENAME > "/dev/stderr"; bad = 1 }
                exit bad
            }' "$folder/$name.op"
    } > "$folder/$name.start" || exit 1
}

# ---------------------------------------------------------------------------
# Nominal run
# ---------------------------------------------------------------------------

if [ -n "$vctrl_given" ]; then
    vctrl_nominal=$vctrl_given
else
    nominal=$dir/nominal
    mkdir -p "$nominal"
    start_point "$dir/start" nominal "$dir/dll_only.spice" "{$start*vdd}"
    prepare "$nominal" nominal 0 0 "$dir/dll_only.spice"
    solve "$nominal" nominal "{$start*vdd}" $nominal_cycles "$(average vctrl_end $(( nominal_cycles - 1 )))" "v(vctrl)" \
        "$dir/start/nominal.start"
    vctrl_nominal=$(measured "$nominal" nominal vctrl_end)
fi
start_point "$dir/start" pull "$dir/dll_only.spice" "$vctrl_nominal"
start_point "$dir/start" run "$dir/loaded.spice" "$vctrl_nominal"

# ---------------------------------------------------------------------------
# Seed runs
# ---------------------------------------------------------------------------
# From cycle 8 on, the pull run's vctrl approaches lock geometrically, so
# its limit follows from the averages of cycles 8, 11 and 14. A ratio
# outside 0 to 0.9 means no clean decay, and then the last average is used,
# which leaves a larger drift in the judged cycles.

run_stop=$(( 4 + settle + judged + 1 ))
run_judge=$(( run_stop - judged - 1 ))

run_seed() {
    local seed=$1 folder=$dir/seed_$1 first middle last vctrl
    mkdir -p "$folder"

    prepare "$folder" pull "$seed" "$sigma" "$dir/dll_only.spice"
    solve "$folder" pull "$vctrl_nominal" $pull_cycles \
        "$(average first 8; average middle 11; average last 14)" "v(vctrl)" "$dir/start/pull.start"
    first=$(measured "$folder" pull first)
    middle=$(measured "$folder" pull middle)
    last=$(measured "$folder" pull last)
    vctrl=$(awk -v a="$first" -v b="$middle" -v c="$last" 'BEGIN {
        ratio = (b != a) ? (c - b) / (b - a) : -1
        if (ratio > 0 && ratio <= 0.9) c += (c - b) * ratio / (1 - ratio)
        printf "%.6e", c }')

    prepare "$folder" run "$seed" "$sigma" "$dir/loaded.spice"
    solve "$folder" run "$vctrl" $run_stop \
        "$(average vctrl_first $run_judge; average vctrl_end $(( run_stop - 1 )))" \
        "v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vctrl)" "$dir/start/run.start"
    "$kpmeas" taps --waves "$folder/run.txt" --taps tap0,tap1,tap2,tap3,tap4,tap5,tap6,tap7 \
        --period $period --vdd "$SIGNOFF_VDD" --from "$(at $run_judge)" > "$folder/taps.txt"
    echo "$vctrl" > "$folder/vctrl_start"
}

# At most $jobs seeds at once, one ngspice each.
declare -A running=()
failed=()
reap() {
    local pid status=0
    wait -n -p pid "${!running[@]}" || status=$?
    (( status == 0 )) || failed+=("${running[$pid]}")
    unset "running[$pid]"
}
for seed in "${seed_list[@]}"; do
    (( ${#running[@]} < jobs )) || reap
    run_seed "$seed" > "$dir/seed_$seed.out" 2>&1 &
    running[$!]=$seed
done
while (( ${#running[@]} )); do
    reap
done
if (( ${#failed[@]} )); then
    for seed in "${failed[@]}"; do
        echo "line_mc.sh: seed $seed failed:" >&2
        cat "$dir/seed_$seed.out" >&2
    done
    exit 1
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

{
    echo "seed e0 e1 e2 e3 e4 e5 e6 e7"
    for seed in "${seed_list[@]}"; do
        row="$seed"
        for k in 0 1 2 3 4 5 6 7; do
            error=$(value "$dir/seed_$seed/taps.txt" spacing_error_${k}_ps)
            [ -n "$error" ] || { echo "line_mc.sh: seed $seed has no spacing_error_${k}_ps" >&2; exit 1; }
            row+=" ${error}e-12"
        done
        echo "$row"
    done
} > "$dir/spacings.txt"
"$kpmeas" spread --table "$dir/spacings.txt" > "$dir/spread.txt"
cat "$dir/spread.txt"

# The drift of vctrl over the judged cycles shows how far a seed was from lock.
# A run whose operating point fell back to gmin or source stepping did not
# start from its node sets, so such runs are counted.
worst=0
stepped=0
if [ -z "$vctrl_given" ] && grep -q "stepping" "$nominal/nominal.log"; then
    echo "line_mc.sh: the nominal run left its node sets for gmin or source stepping" >&2
    stepped=1
fi
for seed in "${seed_list[@]}"; do
    folder=$dir/seed_$seed
    for name in pull run; do
        if grep -q "stepping" "$folder/$name.log"; then
            echo "line_mc.sh: seed $seed $name left its node sets for gmin or source stepping" >&2
            stepped=$(( stepped + 1 ))
        fi
    done
    first=$(measured "$folder" run vctrl_first)
    last=$(measured "$folder" run vctrl_end)
    drift=$(awk -v a="$first" -v b="$last" 'BEGIN { printf "%.3f", (b - a) * 1e3 }')
    worst=$(awk -v a="$worst" -v b="$drift" 'BEGIN { b = b < 0 ? -b : b; print (b > a ? b : a) }')
    echo "seed_${seed}_vctrl_start_v = $(cat "$folder/vctrl_start")"
    echo "seed_${seed}_vctrl_drift_mv = $drift"
    echo "seed_${seed}_pull_cpu_s = $(cat "$folder/pull.cpu")"
    echo "seed_${seed}_run_cpu_s = $(cat "$folder/run.cpu")"
    echo "seed_${seed}_run_step_ps = $(cat "$folder/run.step")"
    echo "seed_${seed}_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$folder/run.log")"
done
echo "vctrl_drift_worst_mv = $worst"
echo "stepped_start_runs = $stepped"
echo "vctrl_nominal_v = $vctrl_nominal"
if [ -z "$vctrl_given" ]; then
    echo "nominal_run_cpu_s = $(cat "$nominal/nominal.cpu")"
    echo "nominal_run_step_ps = $(cat "$nominal/nominal.step")"
fi
echo "band = $band"
echo "pump_setting = $pump"
echo "settle_cycles = $settle"
echo "judged_cycles = $judged"
echo "run folder: $dir"
if [ -n "$list" ]; then
    echo "source: schematic, corner $SIGNOFF_CORNER, seeds $list${only:+, mismatch only on $only}"
else
    echo "source: schematic, corner $SIGNOFF_CORNER, $seeds seeds${only:+, mismatch only on $only}"
fi
