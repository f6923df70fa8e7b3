#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# tolerances.sh        Newton tolerance study on judged bench runs
# ---------------------------------------------------------------------------
# usage: bench/tolerances.sh BENCH:CORNER ... [-- SETTING ...]
# Runs each bench at each setting through bench/run.sh, all at once (every
# ngspice takes a shared slot), and writes the study's table from the run
# folders to build/tolerances/table.md. A setting is ngspice's defaults
# ("default") or a comma list of options, as bench/run.sh takes it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

out=$root/build/tolerances
runs=()
settings=()
while [ $# -gt 0 ] && [ "$1" != -- ]; do
    [[ $1 =~ ^[a-z_]+:(tt|ss|ff)$ ]] || { echo "tolerances.sh: '$1' is not BENCH:CORNER" >&2; exit 1; }
    runs+=("$1")
    shift
done
[ "${1:-}" != -- ] || shift
settings=("$@")
[ ${#settings[@]} -gt 0 ] || settings=(default reltol=2e-3,vntol=1e-5 reltol=3e-3,vntol=3e-5,abstol=1e-11)
[ ${#runs[@]} -gt 0 ] || { echo "usage: bench/tolerances.sh BENCH:CORNER ... [-- SETTING ...]" >&2; exit 1; }

mkdir -p "$out"
revision="$(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo '+local')"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# A failed run stays in the table as failed, with its output.

for run in "${runs[@]}"; do
    bench=${run%:*}
    corner=${run#*:}
    for setting in "${settings[@]}"; do
        (
            status=0
            bash bench/run.sh "$bench" "$corner" "tolerances=$setting" > "$out/$bench-$corner-$setting.txt" 2>&1 ||
                status=$?
            echo "$bench $corner $setting $status $revision" >> "$out/status.txt"
        ) &
    done
done
wait

python3 bench/tolerances_table.py --out "$out" --runs "$root/build/run" > "$out/table.md"
cat "$out/table.md"
