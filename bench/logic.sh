#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh             self-checking logic bench around the model
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
export TMPDIR=${TMPDIR:-/tmp}

build=build/model
logs=${SIGNOFF_DIR:-build/logic}
tables=tests/cases/model
misses=bench/logic/listed_misses
pending=signoff/pending
mkdir -p "$logs"

# A copy of the tree carries the model's CMake cache from the folder it was
# copied from, which CMake refuses, so that build starts afresh.
if [ -f "$build/CMakeCache.txt" ] &&
   ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$root/model" "$build/CMakeCache.txt"; then
    rm -rf "$build"
fi

for tool in cmake g++ verilator; do
    command -v "$tool" > /dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
# One compile job, so that the bench never takes more than its core.

if ! cmake -S model -B "$build" -DCMAKE_BUILD_TYPE=Release > "$logs/configure.log" 2>&1 ||
   ! cmake --build "$build" -j 1 > "$logs/build.log" 2>&1; then
    tail -n 30 "$logs/configure.log" "$logs/build.log" 2> /dev/null
    echo "logic: the model or the Verilated logic did not build, see $logs" >&2
    exit 1
fi

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
# A listed miss is counted apart from the failures only while its row stands
# in the pending list.

[ -f "$pending" ] || { echo "logic: $pending not found" >&2; exit 1; }
rows=$(awk 'NR > 1 && NF { print $2 }' "$misses") || { echo "logic: $misses cannot be read" >&2; exit 1; }
for row in $rows; do
    grep -q "^$row[[:space:]]" "$pending" ||
        { echo "logic: $misses names the pending row $row, which $pending lacks" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

if ! "$build/kpmodel" bench --tables "$tables" --misses "$misses" > "$logs/cases.log" 2>&1; then
    cat "$logs/cases.log"
    echo "logic: a case could not run" >&2
    exit 1
fi
cat "$logs/cases.log"
for name in failures cases listed_misses listed_misses_passed; do
    grep -qE "^$name = [0-9]+$" "$logs/cases.log" || { echo "logic: no $name line" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Reset test in Icarus
# ---------------------------------------------------------------------------
# Only its figure is passed on. The whole log stays in the build folder.

if ! bash bench/logic/reset.sh > "$logs/reset.log" 2>&1; then
    cat "$logs/reset.log"
    echo "logic: the Icarus reset test could not run" >&2
    exit 1
fi
grep -E '^unknown_outputs = [0-9]+$' "$logs/reset.log" || { echo "logic: no unknown_outputs line" >&2; exit 1; }

echo "source: model, Verilated logic at zero delay, tables from $tables (characterised from the schematic by bench/characterise.sh)"
