#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# model.sh             model lock and tracking figures at one corner
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=$SIGNOFF_DIR
kpmodel=$root/build/model/kpmodel
[ -x "$kpmodel" ] || { echo "model.sh: $kpmodel is not built (make model)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Tables of this corner
# ---------------------------------------------------------------------------

bash "$root/bench/characterise.sh" > "$dir/characterise.txt"
tables=$dir/tables

# ---------------------------------------------------------------------------
# Lock over the range and tracking
# ---------------------------------------------------------------------------

"$kpmodel" sweep --tables "$tables" > "$dir/sweep.txt"

# value FILE NAME: the number of a 'NAME = number' line
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

for name in lock_time_us lock_failures; do
    [ -n "$(value "$dir/sweep.txt" $name)" ] || { echo "model.sh: kpmodel sweep printed no $name" >&2; exit 1; }
done

# Tracking needs lock at 3.2 GHz. Without it no jitter is printed, so the
# row fails on its missing figure while the lock rows are still judged.
worst=""
tracked=1
for ppm in 500 -500; do
    tag=${ppm/-/minus}
    if "$kpmodel" dj --tables "$tables" --ppm "$ppm" > "$dir/dj_$tag.txt" 2> "$dir/dj_$tag.err"; then
        jitter=$(value "$dir/dj_$tag.txt" dj_pp_ps)
        [ -n "$jitter" ] || { echo "model.sh: kpmodel dj printed no dj_pp_ps" >&2; exit 1; }
        echo "dj_${tag}_ppm_ps = $jitter"
        worst=$(awk -v a="$worst" -v b="$jitter" 'BEGIN { printf "%.4f", (a == "" || b > a + 0) ? b : a }')
    else
        echo "model.sh: no jitter at $ppm ppm: $(head -n 1 "$dir/dj_$tag.err")"
        tracked=0
    fi
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

echo "lock_time_us = $(value "$dir/sweep.txt" lock_time_us)"
echo "lock_failures = $(value "$dir/sweep.txt" lock_failures)"
[ $tracked = 0 ] || echo "dj_pp_ps = $worst"
grep '^miss:' "$dir/sweep.txt" || true
grep -E '^sweep_' "$dir/sweep.txt"
cat "$dir/characterise.txt"
echo "source: model, tables characterised from the schematic at $SIGNOFF_CORNER in this run"
