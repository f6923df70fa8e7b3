#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh               hand run of one command bench at one corner
# ---------------------------------------------------------------------------
# usage: bench/run.sh BENCH CORNER [name=value ...]
# Sets the SIGNOFF_* variables as signoff does, so that bench/BENCH.sh runs
# unchanged by hand, on the leaf files of spice/ in place of signoff's netlist.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$1
corner=$2
shift 2
tag=$bench-$corner$(printf -- '-%s' "$@" | tr '=' '_')
[ $# -gt 0 ] || tag=$bench-$corner
dir=$root/build/run/$tag
rm -rf "$dir"
mkdir -p "$dir"
eval "$(python3 "$root/bench/corner.py" "$corner" "$dir" "$@")"

# leaf netlist
levels=" dll lane_shifter lane kinphase "
: > "$dir/cells.spice"
for file in "$root"/spice/*.spice; do
    name=$(basename "$file" .spice)
    [[ $levels == *" $name "* ]] || cat "$file" >> "$dir/cells.spice"
done
export SIGNOFF_NETLIST=$dir/cells.spice

cd "$root"
bash -e -o pipefail "bench/$bench.sh"
echo "run: $dir"
