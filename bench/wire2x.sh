#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# wire2x.sh            every bench at doubled wire loads
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

jobs=${WIRE2X_JOBS:-2}
corners=${WIRE2X_CORNERS:-"tt ss ff"}
out=$root/build/wire2x
values=$root/build/signoff/kinphase/spec/values.csv

# The wire = 1 column comes from the last sign-off run in this tree, so it
# must be there before any simulation starts.
[ -s "$values" ] || { echo "wire2x.sh: $values is missing; run make signoff first" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Benches with corners
# ---------------------------------------------------------------------------

benches=$(python3 - "$root/signoff/kinphase.toml" <<'PY'
import sys
import tomllib
config = tomllib.load(open(sys.argv[1], "rb"))
print(" ".join(bench["name"] for bench in config.get("bench", []) if "no_corners" not in bench))
PY
)
[ -n "$benches" ] || { echo "wire2x.sh: signoff/kinphase.toml lists no bench with corners" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"
cp "$values" "$out/values_wire1.csv"
{
    echo "commit = $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' (with local changes)')"
    echo "started = $(date -u '+%Y-%m-%d %H:%M UTC')"
    echo "wire1_values = build/signoff/kinphase/spec/values.csv, copied at the start"
} > "$out/run.txt"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# One bench and corner a job. A failed run is kept in the table as failed
# with its log, never dropped.

run() {
    local bench=$1 corner=$2 status=0
    bash bench/run.sh "$bench" "$corner" wire=2 > "$out/$bench-$corner.txt" 2>&1 || status=$?
    echo "$bench $corner $status" >> "$out/status.txt"
}

: > "$out/status.txt"
for bench in $benches; do
    for corner in $corners; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n || true
        done
        run "$bench" "$corner" &
    done
done
wait

echo "finished = $(date -u '+%Y-%m-%d %H:%M UTC')" >> "$out/run.txt"
python3 bench/wire2x_table.py --out "$out" --limits signoff/kinphase.limits.toml > doc/wire2x.rst
echo "wire2x: doc/wire2x.rst written from $out"
awk '$3 != 0 { printf "wire2x: %s at %s failed (exit %s), see build/wire2x/%s-%s.txt\n", $1, $2, $3, $1, $2 }' \
    "$out/status.txt"
