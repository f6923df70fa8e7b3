#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# wire2x.sh            every bench at doubled wire loads
# ---------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

jobs=${WIRE2X_JOBS:-64}
corners=${WIRE2X_CORNERS:-"tt ss ff"}
only=${WIRE2X_BENCHES:-}
out=$root/build/wire2x
values=${WIRE2X_WIRE1:-$root/build/signoff/kinphase/spec/values.csv}

# The wire = 1 column comes from a sign-off run, by default the last one in
# this tree, so it must be there before any simulation starts.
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

# --table writes the table again from the runs kept in build/wire2x, with
# the wire = 1 figures taken afresh
if [ "${1:-}" = --table ]; then
    [ -s "$out/status.txt" ] || { echo "wire2x.sh: no runs in $out" >&2; exit 1; }
    cp "$values" "$out/values_wire1.csv"
    echo "wire1 = ${WIRE2X_WIRE1_RUN:-${values#$root/}}" > "$out/wire1.txt"
    python3 bench/wire2x_table.py --out "$out" --limits signoff/kinphase.limits.toml > doc/wire2x.rst
    echo "wire2x: doc/wire2x.rst written from $out"
    exit 0
fi

# WIRE2X_BENCHES reruns some benches (at WIRE2X_CORNERS) and keeps the other
# results
if [ -n "$only" ]; then
    for bench in $only; do
        [[ " $benches " == *" $bench "* ]] || { echo "wire2x.sh: no bench $bench with corners" >&2; exit 1; }
    done
    benches=$only
else
    rm -rf "$out"
fi
mkdir -p "$out"
touch "$out/status.txt"
cp "$values" "$out/values_wire1.csv"
echo "wire1 = ${WIRE2X_WIRE1_RUN:-${values#$root/}}" > "$out/wire1.txt"
revision="$(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo '+local')"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# One bench and corner a job. A failed run is kept in the table as failed
# with its log, never dropped.

run() {
    local bench=$1 corner=$2 status=0
    bash bench/run.sh "$bench" "$corner" wire=2 > "$out/$bench-$corner.txt" 2>&1 || status=$?
    echo "$bench $corner $status $revision $(date -u '+%Y-%m-%dT%H:%MZ')" >> "$out/status.txt"
}

# a rerun replaces only its own benches' lines at its own corners
for bench in $benches; do
    awk -v bench="$bench" -v corners=" $corners " '$1 != bench || !index(corners, " " $2 " ")' \
        "$out/status.txt" > "$out/status.next"
    mv "$out/status.next" "$out/status.txt"
done
for bench in $benches; do
    for corner in $corners; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n || true
        done
        run "$bench" "$corner" &
    done
done
wait

python3 bench/wire2x_table.py --out "$out" --limits signoff/kinphase.limits.toml > doc/wire2x.rst
echo "wire2x: doc/wire2x.rst written from $out"
awk -v benches=" $benches " '$3 != 0 && index(benches, " " $1 " ") { printf "wire2x: %s at %s failed (exit %s), see build/wire2x/%s-%s.txt\n", $1, $2, $3, $1, $2 }' \
    "$out/status.txt"
