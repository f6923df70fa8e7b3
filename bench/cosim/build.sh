#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build.sh             DLL controller compiled for ngspice's d_cosim
# ---------------------------------------------------------------------------
# usage: bench/cosim/build.sh FOLDER [controller=lane] [name=value ...]
# names: enable, override_en, override_band, pump_by_band, window_log2,
# preset_cycles, release_cycles for the DLL controller, and freq_word, phase,
# margin_count, margin_delta and margin_start (the update at which a margin
# burst is asked for, 0 for none) for the lane controller
#
# Compiles rtl/ with Icarus into FOLDER/CONTROLLER_ctrl.vvp and writes the
# d_cosim model line to FOLDER/model.spice, for bench/cosim/deck.sh to print.
# The register block is not built, so the configuration inputs are fixed here.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fail() { echo "cosim build: $*" >&2; exit 1; }

[ $# -ge 1 ] || fail "usage: build.sh FOLDER [controller=lane] [name=value ...]"
folder=$1
shift
controller=dll
if [ "${1:-}" = controller=lane ] || [ "${1:-}" = controller=dll ]; then
    controller=${1#controller=}
    shift
fi

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
# A setting left out keeps the wrapper's default: enable and override on,
# band 0, and the register reset values of kinphase_pkg for the rest. The
# sequencer lengths are controller cycles and start at 1, as in DLL_CTRL.

declare -A least=()
if [ $controller = dll ]; then
    declare -A limit=(
        [enable]=1
        [override_en]=1
        [override_band]=3
        [pump_by_band]=255
        [window_log2]=15
        [preset_cycles]=15
        [release_cycles]=3
    )
    declare -A param=(
        [enable]=ENABLE
        [override_en]=OVERRIDE_EN
        [override_band]=OVERRIDE_BAND
        [pump_by_band]=PUMP_BY_BAND
        [window_log2]=WINDOW_LOG2
        [preset_cycles]=PRESET_LENGTH
        [release_cycles]=RELEASE_LENGTH
    )
    least=(
        [preset_cycles]=1
        [release_cycles]=1
    )
    names="enable override_en override_band pump_by_band window_log2 preset_cycles release_cycles"
else
    declare -A limit=(
        [freq_word]=65535
        [phase]=127
        [margin_count]=15
        [margin_delta]=7
        [margin_start]=255
    )
    declare -A param=(
        [freq_word]=FREQ_WORD
        [phase]=PHASE
        [margin_count]=MARGIN_COUNT
        [margin_delta]=MARGIN_DELTA
        [margin_start]=MARGIN_START
    )
    names="freq_word phase margin_count margin_delta margin_start"
fi
declare -A value=()

for item in "$@"; do
    name=${item%%=*}
    number=${item#*=}
    [ "$name" != "$item" ] || fail "argument '$item' is not name=value"
    [ -n "${limit[$name]:-}" ] || fail "unknown setting '$name'; the settings are ${!limit[*]}"
    if [[ $number =~ ^0[xX][0-9a-fA-F]+$ ]]; then
        number=$((number))
    fi
    [[ $number =~ ^[0-9]+$ ]] || fail "$name=$number is not a whole number"
    number=$((10#$number))
    (( number <= limit[$name] )) || fail "$name=$number is above ${limit[$name]}"
    (( number >= ${least[$name]:-0} )) || fail "$name=$number is below ${least[$name]}"
    value[$name]=$number
done

# ---------------------------------------------------------------------------
# Tools and sources
# ---------------------------------------------------------------------------
# d_cosim loads ivlng.so from ngspice's own library folder, and ivlng.so
# loads libvvp.so, whose path goes in the model line.

for tool in iverilog ngspice; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
library=$(cd "$(dirname "$(command -v ngspice)")/../lib/ngspice" 2> /dev/null && pwd) ||
    fail "no ngspice library folder beside $(command -v ngspice)"
for file in ivlng.so ivlng.vpi libvvp.so; do
    [ -f "$library/$file" ] || fail "$library/$file not found (ngspice built without Icarus support)"
done

sources=(
    "$root/rtl/kinphase_pkg.sv"
    "$root/rtl/kinphase_sync.sv"
    "$root/rtl/${controller}_ctrl.sv"
    "$root/bench/cosim/${controller}_ctrl_cosim.sv"
)
for file in "${sources[@]}"; do
    [ -f "$file" ] || fail "$file not found"
done

# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------
# The RTL has no timescale. d_cosim takes the Icarus time unit as its tick,
# so every module is compiled at 1 ps.

mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
top=${controller}_ctrl
rm -f "$folder/$top.vvp" "$folder/model.spice"
printf '+timescale+1ps/1ps\n' > "$folder/iverilog.cmd"

overrides=()
settings=""
for name in $names; do
    [ -n "${value[$name]:-}" ] || continue
    overrides+=(-P "${top}_cosim.${param[$name]}=${value[$name]}")
    settings+=" $name=${value[$name]}"
done

iverilog -g2012 -Wall -c "$folder/iverilog.cmd" -s ${top}_cosim "${overrides[@]}" \
    -o "$folder/$top.vvp" "${sources[@]}" > "$folder/iverilog.log" 2>&1 ||
    { cat "$folder/iverilog.log" >&2; fail "iverilog failed"; }
if [ -s "$folder/iverilog.log" ]; then
    cat "$folder/iverilog.log" >&2
    fail "iverilog printed warnings"
fi

# The machine can carry more than one Icarus, and libvvp refuses a .vvp file
# of another version only when the simulation starts.
version=$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' "$folder/$top.vvp")
[ -n "$version" ] || fail "no version line in $folder/$top.vvp"
grep -aqF "$version" "$library/libvvp.so" ||
    fail "$(command -v iverilog) is Icarus $version, which $library/libvvp.so was not built from"

# ---------------------------------------------------------------------------
# Model line
# ---------------------------------------------------------------------------
# A 1 ps output delay replaces d_cosim's 1 ns default. The edges of the
# controller's outputs come from the dac bridges.

cat > "$folder/model.spice" <<MODEL
* $controller controller through Icarus,${settings:- wrapper defaults}
.model $top d_cosim simulation="ivlng" sim_args=["$folder/$top.vvp"]
+ lib_args=["$library/libvvp.so"] delay=1p
MODEL
echo "cosim build: $folder/$top.vvp"
