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
# 3.2 GHz, band and pump setting as in the loop bench. A nominal run without
# mismatch settles from the window's fast end, and every seed starts at its
# final vctrl with the detector armed in cycle 2. SIGNOFF_VCTRL (volts)
# gives that start and skips the nominal run.
#
# A seed moves the locked vctrl by up to about 30 mV at ss, and 12 cycles at
# a beta of 0.25 leave about 1 mV of it when judging starts. The drift over
# the judged cycles is printed for every seed so that a slower loop shows.

period=312.5e-12
case $SIGNOFF_CORNER in
    ss) band=0 ;;
    ff) band=2 ;;
    *)  band=1 ;;
esac
band=${SIGNOFF_BAND:-$band}
pump=${SIGNOFF_PUMP:-3}
seeds=${SIGNOFF_MC_SEEDS:-16}
jobs=${SIGNOFF_MC_JOBS:-4}
sigma=${SIGNOFF_MC_SIGMA:-0.015}
start=${SIGNOFF_START:-0.8}
vctrl_given=${SIGNOFF_VCTRL:-}
step=2p
arm=1.5
nominal_cycles=32
settle=${SIGNOFF_MC_SETTLE:-12}
judged=8

(( seeds >= 2 )) || { echo "line_mc.sh: at least two seeds are needed" >&2; exit 1; }
(( jobs >= 1 && jobs <= 4 )) || { echo "line_mc.sh: SIGNOFF_MC_JOBS must be 1 to 4" >&2; exit 1; }

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
level() { (( $1 )) && echo vdd || echo 0; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

levels=(--level "$root/spice/dll.spice")

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
# Each tap carries the tap-side branches of the 32 selectors of four lanes.
# Four of them select the tap and drive their output node, and the other 28
# are idle, with their switch devices off. Their drain nodes then stay at
# the rails, so the idle switch devices are left out.

cat > "$dir/circuit.spice" <<CIRCUIT
Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ $(level $(( band & 1 ))) $(level $(( band >> 1 & 1 ))) $(level $(( pump & 1 ))) $(level $(( pump >> 1 & 1 ))) vdd preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd 0 dll
$(for net in q2 q6 early low high lock_low lock_high div0 div1 div2; do echo "C$net $net 0 {0.5f*wire*cscale}"; done)
$(for k in 0 1 2 3 4 5 6 7; do cat <<TAP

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
Ctrunk$k      tap$k      0 {24.6f*wire*cscale}
TAP
done)
CIRCUIT

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# deck FOLDER NAME VCTRL STOP_CYCLE JUDGE_CYCLE

deck() {
    local folder=$1 name=$2 vctrl=$3 stop=$4 judge=$5
    cat > "$folder/$name.sp" <<DECK
* kinphase line mismatch, $name run, 3.2 GHz
.include $SIGNOFF_HEADER
.include $folder/mismatch.spice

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

.ic v(vctrl)=$vctrl
.tran 0.5p $(at $stop) 0 $step
.meas tran vctrl_first avg v(vctrl) from=$(at $judge) to=$(at $((judge + 1)))
.meas tran vctrl_end   avg v(vctrl) from=$(at $((stop - 1))) to=$(at $stop)

.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vctrl)
rusage all
quit
.endc
.end
DECK
}

# prepare FOLDER SEED SIGMA: the seed's own copy of the netlist and levels
prepare() {
    python3 "$mismatch" --seed "$2" --sigma "$3" --netlist "$SIGNOFF_NETLIST" "${levels[@]}" \
        --header "$SIGNOFF_HEADER" --top "$dir/circuit.spice" --out "$1/mismatch.spice" --draws "$1/draws.txt"
}

taps() {
    "$kpmeas" taps --waves "$1" --taps tap0,tap1,tap2,tap3,tap4,tap5,tap6,tap7 \
        --period $period --vdd "$SIGNOFF_VDD" --from "$2"
}

# ---------------------------------------------------------------------------
# Nominal lock run
# ---------------------------------------------------------------------------

if [ -n "$vctrl_given" ]; then
    vctrl_start=$vctrl_given
else
    nominal=$dir/nominal
    mkdir -p "$nominal"
    prepare "$nominal" 0 0
    deck "$nominal" lock "{$start*vdd}" $nominal_cycles $(( nominal_cycles - judged - 1 ))
    ( cd "$nominal" && simulate lock lock.txt )
    vctrl_start=$(value "$nominal/lock.log" vctrl_end)
    [ -n "$vctrl_start" ] || { echo "line_mc.sh: the nominal run's vctrl_end is missing" >&2; exit 1; }
    taps "$nominal/lock.txt" "$(at $(( nominal_cycles - judged - 1 )))" > "$nominal/taps.txt"
fi

# ---------------------------------------------------------------------------
# Seed runs
# ---------------------------------------------------------------------------
# Seeds 1 to N, at most $jobs ngspice at once, one thread each.

seed_stop=$(( 2 + settle + judged + 1 ))
seed_judge=$(( seed_stop - judged - 1 ))

run_seed() {
    local seed=$1 folder=$dir/seed_$1
    mkdir -p "$folder"
    prepare "$folder" "$seed" "$sigma"
    deck "$folder" run "$vctrl_start" $seed_stop $seed_judge
    ( cd "$folder" && simulate run run.txt )
    taps "$folder/run.txt" "$(at $seed_judge)" > "$folder/taps.txt"
}

declare -A running=()
failed=()
reap() {
    local pid status=0
    wait -n -p pid "${!running[@]}" || status=$?
    (( status == 0 )) || failed+=("${running[$pid]}")
    unset "running[$pid]"
}
for seed in $(seq 1 "$seeds"); do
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
    for seed in $(seq 1 "$seeds"); do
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
if [ -z "$vctrl_given" ]; then
    sed 's/^/nominal_/' "$nominal/taps.txt"
    echo "nominal_run_cpu_s = $(cat "$nominal/lock.cpu")"
    echo "nominal_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$nominal/lock.log")"
fi
echo "vctrl_start_v = $vctrl_start"
worst=0
for seed in $(seq 1 "$seeds"); do
    log=$dir/seed_$seed/run.log
    drift=$(awk -v a="$(value "$log" vctrl_first)" -v b="$(value "$log" vctrl_end)" \
        'BEGIN { if (a == "" || b == "") exit 1; printf "%.3f", (b - a) * 1e3 }') ||
        { echo "line_mc.sh: seed $seed has no vctrl measures" >&2; exit 1; }
    worst=$(awk -v a="$worst" -v b="$drift" 'BEGIN { b = b < 0 ? -b : b; print (b > a ? b : a) }')
    echo "seed_${seed}_vctrl_drift_mv = $drift"
    echo "seed_${seed}_cpu_s = $(cat "$dir/seed_$seed/run.cpu")"
    echo "seed_${seed}_time_points = $(awk '/Transient timepoints/ { print $4 }' "$log")"
done
echo "vctrl_drift_worst_mv = $worst"
echo "band = $band"
echo "pump_setting = $pump"
echo "settle_cycles = $settle"
echo "judged_cycles = $judged"
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER, $seeds seeds"
