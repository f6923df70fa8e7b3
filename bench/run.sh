#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh               hand run of one command bench at one corner
# ---------------------------------------------------------------------------
# usage: bench/run.sh BENCH CORNER [name=value ...]
# Sets the SIGNOFF_* variables as signoff does, so that bench/BENCH.sh runs
# unchanged by hand, on the leaf files of spice/ in place of signoff's netlist.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

fail() { echo "run.sh: $*" >&2; exit 1; }

[ $# -ge 2 ] || fail "usage: bench/run.sh BENCH CORNER [name=value ...]"
bench=$1
corner=$2
shift 2
[ -f "$root/bench/$bench.sh" ] || fail "no bench $bench in bench/"
for setting in "$@"; do
    [[ $setting =~ ^[a-z_]+=[^[:space:]]+$ ]] || fail "'$setting' is not a name=value setting"
done

tag=$bench-$corner
[ $# -eq 0 ] || tag+=$(printf -- '-%s' "$@" | tr '=/,' '___')
dir=$root/build/run/$tag
rm -rf "$dir"
mkdir -p "$dir"

# corner header and environment
# The exports are captured before eval, because a failing command inside
# eval's argument would not stop the script.
exports=$(python3 "$root/bench/corner.py" "$corner" "$dir" "$@") || { rm -rf "$dir"; exit 1; }
eval "$exports"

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
