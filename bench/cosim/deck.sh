#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# deck.sh              deck lines joining the DLL controller to its nets
# ---------------------------------------------------------------------------
# usage: bench/cosim/deck.sh FOLDER VDD [controller=lane] [port=net ...]
# FOLDER holds bench/cosim/build.sh's output. A port left out is joined to
# the net of the same name on the dll level (div2 for clk, b0 b1 for band,
# ip0 ip1 for pump, en for bias_en), or for the lane controller to the lane's
# code nets c0t0 to c3f6, the fine bits c0t7 to c3f7, every and rst_n.
# prefix=NAME (ctrl by default) names the instances and the digital nets,
# for eprvcd.
set -euo pipefail

fail() { echo "cosim deck: $*" >&2; exit 1; }

[ $# -ge 2 ] || fail "usage: deck.sh FOLDER VDD [controller=lane] [port=net ...]"
folder=$1
vdd=$2
shift 2
controller=dll
if [ "${1:-}" = controller=lane ] || [ "${1:-}" = controller=dll ]; then
    controller=${1#controller=}
    shift
fi

[ -s "$folder/model.spice" ] || fail "$folder/model.spice not found (run bench/cosim/build.sh)"
[[ $vdd =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "vdd '$vdd' is not a number"

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# In the order of the wrapper's vectors.

if [ $controller = dll ]; then
    inputs=(clk rst_n low high lock_low lock_high q2 q6)
    outputs=(band0 band1 pump0 pump1 bias_en preset arm locked loss cal_fail)
    counters=(restarts7 restarts6 restarts5 restarts4 restarts3 restarts2 restarts1 restarts0)
    declare -A net=(
        [clk]=div2
        [band0]=b0
        [band1]=b1
        [pump0]=ip0
        [pump1]=ip1
        [bias_en]=en
    )
else
    inputs=(clk rst_n)
    outputs=()
    for load in t f; do
        for k in 0 1 2 3; do
            for bit in 0 1 2 3 4 5 6; do
                outputs+=("c$k$load$bit")
            done
        done
    done
    for load in t f; do
        for k in 0 1 2 3; do
            outputs+=("c$k${load}7")
        done
    done
    outputs+=(every)
    counters=()
    declare -A net=()
fi
for port in "${inputs[@]}" "${outputs[@]}"; do
    net[$port]=${net[$port]:-$port}
done
prefix=ctrl

for item in "$@"; do
    port=${item%%=*}
    name=${item#*=}
    [ "$port" != "$item" ] && [ -n "$name" ] || fail "argument '$item' is not port=net"
    if [ "$port" = prefix ]; then
        prefix=$name
        continue
    fi
    [ -n "${net[$port]:-}" ] || fail "unknown port '$port'; the ports are ${inputs[*]} ${outputs[*]} prefix"
    net[$port]=$name
done

analog() { local port; for port in "$@"; do echo -n " ${net[$port]}"; done; }
digital() { local port; for port in "$@"; do echo -n " ${prefix}_$port"; done; }

# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------

half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

cat <<LINES
* ---------------------------------------------------------------------------
* $([ $controller = dll ] && echo DLL || echo Lane) controller through d_cosim
* ---------------------------------------------------------------------------
$(cat "$folder/model.spice")

* in_low must equal in_high. Between them the bridge gives x, and a clock
* edge through x (0 to x to 1) would clock the controller twice.
.model ${prefix}_adc adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
.model ${prefix}_dac dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=20p t_fall=20p

A${prefix}_in  [$(analog "${inputs[@]}") ] [$(digital "${inputs[@]}") ] ${prefix}_adc
A${prefix}     [$(digital "${inputs[@]}") ]
+ [$(digital "${outputs[@]}" "${counters[@]}") ] ${controller}_ctrl
A${prefix}_out [$(digital "${outputs[@]}") ] [$(analog "${outputs[@]}") ] ${prefix}_dac

* controller outputs, wired as the logic's buses
$(for port in "${outputs[@]}"; do
    printf 'C%s_%-9s %-10s 0 {1f*wire*cscale}\n' "$prefix" "$port" "${net[$port]}"
done)
LINES
