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

# table BENCH FILE HEADER NOTE: copies the bench's table under a new header
table() {
    local source=$dir/$1/$2
    [ -s "$source" ] || { echo "characterise.sh: bench/$1.sh wrote no $2" >&2; exit 1; }
    awk -v header="$3" -v note="$4" -v path="$source" '
        NR == 1 {
            line = $0; sub(/#.*/, "", line); gsub(/[ \t]+/, " ", line); sub(/^ /, "", line); sub(/ $/, "", line)
            if (line != header) { printf "characterise.sh: %s has header \"%s\", not \"%s\"\n", path, line, header > "/dev/stderr"; exit 1 }
            print header " # " note
            next
        }
        NF == 0 { next }
        NF != split(header, names, " ") { printf "characterise.sh: %s:%d has %d fields\n", path, NR, NF > "/dev/stderr"; exit 1 }
        { $1 = $1; print; rows++ }
        END { if (rows == 0) { printf "characterise.sh: %s has no rows\n", path > "/dev/stderr"; exit 1 } }
    ' "$source" > "$tables/$2"
}

note="written by $command at $corner from"

table line span.tsv "band vctrl_v span_s" "$note bench/line.sh"
table pump pump.tsv "setting vctrl_v i_up_a i_dn_a" "$note bench/pump.sh"
table pump load.tsv "vctrl_v c_f" "$note bench/pump.sh, dn pulses at setting 3, load beyond the loop capacitor"

# Interpolator and window thresholds as fractions of vdd
if [ -z "$only_band" ]; then
    table interp interp.tsv "code delay_s" "$note bench/interp.sh, one shifter at 3.2 GHz"
    low=$(figure window low_trip_v)
    high=$(figure window high_trip_v)
    lock_low=$(figure window lock_low_trip_v)
    lock_high=$(figure window lock_high_trip_v)
    awk -v vdd="$vdd" -v note="$note bench/window.sh, trip points over vdd" \
        -v low="$low" -v high="$high" -v lock_low="$lock_low" -v lock_high="$lock_high" 'BEGIN {
            print "low high lock_low lock_high # " note
            printf "%.4f  %.4f  %.4f  %.4f\n", low / vdd, high / vdd, lock_low / vdd, lock_high / vdd
        }' > "$tables/window.tsv"
fi

# Detector offset. The pfd bench finds the phase at which detector and pump
# at setting 1 pass no net charge. The model adds its own pump mismatch times
# the reset pulse, so that term is taken out here at setting 1 and half vdd,
# where the pfd bench runs, to avoid counting it twice.
zero=$(figure pfd offset_ps)
reset_up=$(figure pfd reset_up_ps)
reset_dn=$(figure pfd reset_dn_ps)
awk -v vdd="$vdd" -v zero="$zero" -v up="$reset_up" -v dn="$reset_dn" \
    -v note="$note bench/pfd.sh, zero-charge phase less the pump table's mismatch term at setting 1 and vdd/2, mean reset pulse" '
    BEGIN { n = 0 }
    NR > 1 && $1 == 1 { vctrl[n] = $2; iup[n] = $3; idn[n] = $4; n++ }
    END {
        if (n < 2) { print "characterise.sh: pump.tsv has no setting 1 curve" > "/dev/stderr"; exit 1 }
        at = vdd / 2
        for (i = 1; i < n; i++)
            if (vctrl[i - 1] <= at && at <= vctrl[i]) {
                share = (at - vctrl[i - 1]) / (vctrl[i] - vctrl[i - 1])
                current_up = iup[i - 1] + share * (iup[i] - iup[i - 1])
                current_dn = idn[i - 1] + share * (idn[i] - idn[i - 1])
            }
        if (current_up <= 0) { print "characterise.sh: pump.tsv does not cover vdd/2 at setting 1" > "/dev/stderr"; exit 1 }
        reset = (up + dn) / 2 * 1e-12
        offset = zero * 1e-12 - reset * (current_dn - current_up) / current_up
        print "offset_s reset_s # " note
        printf "%.4e  %.4e\n", offset, reset
    }' "$tables/pump.tsv" > "$tables/detector.tsv"

# Time constant of the line's bias behind vctrl
lag=$(figure line bias_lag_ps)
awk -v lag="$lag" -v note="$note bench/line.sh, bias_lag_ps from two vctrl steps in the lock band at 3.2 GHz" 'BEGIN {
    if (lag <= 0) { print "characterise.sh: bench/line.sh measured no positive bias lag" > "/dev/stderr"; exit 1 }
    print "lag_s # " note
    printf "%.4e\n", lag * 1e-12
}' > "$tables/bias.tsv"

# Loop capacitor of the dll level and the corner supply
awk -v cscale="$SIGNOFF_CSCALE" -v vdd="$vdd" -v note="$note the dll level's 100 fF loop capacitor times cscale and the corner supply" 'BEGIN {
    print "cloop_f vdd_v # " note
    printf "%.4e  %.4f\n", 100e-15 * cscale, vdd
}' > "$tables/loop.tsv"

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
