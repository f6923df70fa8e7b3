#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh         block benches at the corner crossings
# ---------------------------------------------------------------------------
# usage: bench/crossings.sh
# CROSSING_BENCHES and CROSSING_NAMES run a subset again. The results of the
# other runs stay in build/crossings, and the table is written from them all.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() { echo "crossings.sh: $*" >&2; exit 1; }

jobs=${CROSSING_JOBS:-2}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "CROSSING_JOBS must be a whole number, not '$jobs'"
benches=${CROSSING_BENCHES:-lane line window pfd pump interp sampler div8}
names=${CROSSING_NAMES:-slow_cold fast_hot_low fast_hot_high ss_low_passives ff_high_passives}
out=$root/build/crossings
mkdir -p "$out"

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

declare -A crossing=(
    [slow_cold]="ss temp=0"
    [fast_hot_low]="ff temp=100 vdd=0.665"
    [fast_hot_high]="ff temp=100"
    [ss_low_passives]="ss rscale=0.8 cscale=0.8"
    [ff_high_passives]="ff rscale=1.2 cscale=1.2"
)

for bench in $benches; do
    [ -f "bench/$bench.sh" ] || fail "no bench $bench in bench/"
done
for name in $names; do
    [ -n "${crossing[$name]:-}" ] || fail "no crossing $name; the crossings are ${!crossing[*]}"
done
[ -x build/tools/kpmeas ] || fail "build/tools/kpmeas is not built, run make tools"
command -v ngspice > /dev/null || fail "ngspice is not on the path"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Every ngspice process is stopped at 900 CPU seconds, so that no single
# run goes past 15 minutes. A stopped run fails its bench.

design=(spice bench ':!bench/crossings.sh' ':!bench/crossings.py')
revision=$(git log -1 --format=%h -- "${design[@]}")
git diff --quiet HEAD -- "${design[@]}" || revision+=" with local changes"

run_one() {
    local bench=$1 name=$2 tag=$1-$2 status=0
    rm -f "$out/$tag".*
    echo "$bench ${crossing[$name]}" > "$out/$tag.run"
    echo "$revision" > "$out/$tag.revision"
    (
        ulimit -t 900
        TIMEFORMAT=%U
        { time bash bench/run.sh $bench ${crossing[$name]} > "$out/$tag.out" 2> "$out/$tag.err" ; } 2> "$out/$tag.cpu"
    ) || status=$?
    echo $status > "$out/$tag.status"
    echo "crossings: $tag ended with status $status after $(tail -n 1 "$out/$tag.cpu") CPU s"
}

for bench in $benches; do
    for name in $names; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        echo "crossings: $bench at $name (${crossing[$name]})"
        run_one $bench $name &
    done
done
wait

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

python3 bench/crossings.py "$out" doc/crossings.rst
