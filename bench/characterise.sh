#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# characterise.sh      model tables of one corner from the block benches
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=$SIGNOFF_DIR/characterise
tables=$SIGNOFF_DIR/tables
jobs=${CHARACTERISE_JOBS:-5}
only_band=${CHARACTERISE_BAND:-}
command=${CHARACTERISE_COMMAND:-bash bench/characterise.sh}
vdd=$SIGNOFF_VDD
corner=$SIGNOFF_CORNER
mkdir -p "$dir" "$tables"

# Each sub-bench runs ngspice in its own folder, so they need the run's
# .spiceinit wherever signoff has put it.
if [ -z "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SIGNOFF_DIR/.spiceinit" ]; then
    export SPICE_USERINIT_DIR=$SIGNOFF_DIR
fi

# Each sub-bench keeps its own Newton tolerances (bench/simulate.sh), also
# when a tolerance study sets them for the bench that characterises.
unset SIGNOFF_TOLERANCES

# The line, pump and pfd benches skip whatever no table reads
export SIGNOFF_TABLES=1

# CHARACTERISE_BAND gives the DLL tables alone for that band, which is all
# that kpmodel step reads. The other commands refuse them.
if [ -n "$only_band" ]; then
    [[ $only_band =~ ^[0-3]$ ]] || { echo "characterise.sh: CHARACTERISE_BAND must be 0 to 3, not '$only_band'" >&2; exit 1; }
    export SIGNOFF_TABLES_BAND=$only_band
fi

# ---------------------------------------------------------------------------
# Sub-benches
# ---------------------------------------------------------------------------
# name:share, longest first. No more than $jobs shares run at once, and
# every ngspice run of a sub-bench takes one of the machine's shared slots
# (bench/simulate.sh), so all of them start together by default.

benches="line:1 window:1 interp:1 pfd:1 pump:1"
[ -z "$only_band" ] || benches="line:1 pfd:1 pump:1"

declare -A running=()
used=0
failed=0

finish() {
    local pid name slots status=0
    wait -n -p pid "${!running[@]}" || status=$?
    name=${running[$pid]%:*}
    slots=${running[$pid]#*:}
    unset "running[$pid]"
    used=$((used - slots))
    if [ $status -ne 0 ]; then
        echo "characterise.sh: bench/$name.sh failed ($status), see $dir/$name" >&2
        tail -n 5 "$dir/$name/bench.err" >&2 || true
        failed=1
    fi
}

for entry in $benches; do
    name=${entry%:*}
    slots=${entry#*:}
    while [ $((used + slots)) -gt "$jobs" ] && [ $used -gt 0 ]; do
        finish
    done
    mkdir -p "$dir/$name"
    (
        export SIGNOFF_DIR=$dir/$name
        TIMEFORMAT=%U
        { time bash -e -o pipefail "$root/bench/$name.sh" > "$dir/$name/bench.out" 2> "$dir/$name/bench.err" ; } 2> "$dir/$name/bench.cpu"
    ) &
    running[$!]=$entry
    used=$((used + slots))
done
while [ ${#running[@]} -gt 0 ]; do
    finish
done
[ $failed = 0 ] || exit 1

# ---------------------------------------------------------------------------
# Figures and tables of the sub-benches
# ---------------------------------------------------------------------------

# figure BENCH NAME: the number of a 'NAME = number' line of the bench
figure() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$dir/$1/bench.out")
    if ! [[ $found =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "characterise.sh: bench/$1.sh printed no figure $2" >&2
        exit 1
    fi
    echo "$found"
}

kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "characterise.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

# tabulate FILE COMMAND ARGUMENTS...: one kpmeas table into the tables folder
tabulate() {
    local file=$1
    shift
    "$kpmeas" "$@" > "$tables/$file" || { echo "characterise.sh: kpmeas $1 failed on $file" >&2; exit 1; }
}

# table BENCH FILE HEADER NOTE: copies the bench's table under a new header
table() {
    local source=$dir/$1/$2
    [ -s "$source" ] || { echo "characterise.sh: bench/$1.sh wrote no $2" >&2; exit 1; }
    tabulate "$2" retable --table "$source" --header "$3" --note "$4"
}

note="written by $command at $corner from"

table line span.tsv band,vctrl_v,span_s "$note bench/line.sh"
table pump pump.tsv setting,vctrl_v,i_up_a,i_dn_a "$note bench/pump.sh"
table pump load.tsv vctrl_v,c_f "$note bench/pump.sh, dn pulses at setting 3, load beyond the loop capacitor"

# Interpolator and window thresholds as fractions of vdd
if [ -z "$only_band" ]; then
    table interp interp.tsv code,delay_s "$note bench/interp.sh, one shifter at 3.2 GHz"
    low=$(figure window low_trip_v)
    high=$(figure window high_trip_v)
    lock_low=$(figure window lock_low_trip_v)
    lock_high=$(figure window lock_high_trip_v)
    tabulate window.tsv windowtable --vdd "$vdd" --low "$low" --high "$high" --lock-low "$lock_low" \
        --lock-high "$lock_high" --note "$note bench/window.sh, trip points over vdd"
fi

# Detector offset. The pfd bench finds the phase at which detector and pump
# at setting 1 pass no net charge. The model adds its own pump mismatch times
# the reset pulse, so that term is taken out here at setting 1 and half vdd,
# where the pfd bench runs, to avoid counting it twice.
zero=$(figure pfd offset_ps)
reset_up=$(figure pfd reset_up_ps)
reset_dn=$(figure pfd reset_dn_ps)
tabulate detector.tsv detectortable --pump "$tables/pump.tsv" --setting 1 --vdd "$vdd" --zero "$zero" \
    --reset-up "$reset_up" --reset-dn "$reset_dn" \
    --note "$note bench/pfd.sh, zero-charge phase less the pump table's mismatch term at setting 1 and vdd/2, mean reset pulse"

# Time constant of the line's bias behind vctrl
lag=$(figure line bias_lag_ps)
tabulate bias.tsv biastable --lag "$lag" \
    --note "$note bench/line.sh, bias_lag_ps from two vctrl steps in the lock band at 3.2 GHz"

# Loop capacitor of the dll level and the corner supply
tabulate loop.tsv looptable --cloop 100e-15 --cscale "$SIGNOFF_CSCALE" --vdd "$vdd" \
    --note "$note the dll level's 100 fF loop capacitor times cscale and the corner supply"

# ---------------------------------------------------------------------------
# Cost
# ---------------------------------------------------------------------------

total=0
for entry in $benches; do
    name=${entry%:*}
    cpu=$(awk '{ printf "%.1f", $1 }' "$dir/$name/bench.cpu")
    echo "characterise_${name}_cpu_s = $cpu"
    total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { printf "%.1f", a + b }')
done
echo "characterise_cpu_s = $total"
[ -z "$only_band" ] ||
    echo "characterise: DLL tables alone for band $only_band; window, interpolator and two of the four line bands not run, because kpmodel step reads none of them"
echo "tables: $tables"
