#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh               the logic's OpenROAD flow, as the command bench "flow"
# ---------------------------------------------------------------------------
# usage: flow/run.sh [retime]
#
# Runs OpenROAD-flow-scripts ($FLOW_HOME, default /opt/orfs/flow) on the
# asap7 platform with flow/config.mk and flow/kinphase.sdc, from Yosys
# (read_slang) to the routed and filled layout, in a folder made under
# $TMPDIR outside the repository, and keeps the routed layout with its
# OpenRCX parasitics in build/flow/layout. It then times that layout at the
# slow and at the fast corner, one corner a session, and prints the figures
# as "name = value": route_violations, setup_slack_ps and hold_slack_ps (the
# worst of both corners) and derate_pct, and beside them, under names no row
# reads, each corner's slack, the logic's cells, cell area (um^2) and power
# (mW) at typical, and the run time. With "retime" only the timing runs, on
# the kept layout and the SDC of this tree. Any failure of the flow, a
# missing report or an unread figure ends the script non-zero. The flow's
# make lvs fails as installed and is not run; signoff's own checks stand for
# it.
#
# Each of the flow's threads holds one of the shared ngspice slots
# (bench/simulate.sh), so that the flow and the benches never ask for more
# cores than the machine has. The steps that run on one or two threads
# (synthesis to the clock tree, fill, the final reports and the timing) run
# on one slot; global and detailed routing run on FLOW_THREADS slots
# (default 2), which are taken before they start and given back when they
# end. FLOW_KEEP=1 keeps the work folder, SIGNOFF_DIR (default build/flow)
# receives the reports.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
export TMPDIR=${TMPDIR:-/tmp}

flow_home=${FLOW_HOME:-/opt/orfs/flow}
threads=${FLOW_THREADS:-2}
mode=${1:-flow}
out=${SIGNOFF_DIR:-build/flow}
keep=$root/build/flow/layout
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() { echo "flow: $*" >&2; exit 1; }

case $mode in
    flow|retime) ;;
    *) fail "usage: flow/run.sh [retime]" ;;
esac
[[ $threads =~ ^[1-8]$ ]] || fail "FLOW_THREADS '$threads' is not 1 to 8"

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts at $flow_home"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# ---------------------------------------------------------------------------
# Slots
# ---------------------------------------------------------------------------
# One slot for the whole run, from the queue at the flow's priority. Routing
# takes the others from the queue in turn, each as a run ends, and gives them
# back when it ends: holding every slot from the start left six or seven
# idle for the 4 to 9 minutes of the one-thread steps. slot_take leaves each
# lock on a new descriptor, which stays open until it is closed here.
source "$root/bench/simulate.sh"
wanted=$threads
threads=1
slot_take || fail "no slot for the flow"
routing_fds=()
take_routing_slots() {
    while (( 1 + ${#routing_fds[@]} < wanted )); do
        slot_take || fail "no slot for routing"
        routing_fds+=("$slot_fd")
    done
    threads=$wanted
}
give_routing_slots() {
    local fd
    for fd in "${routing_fds[@]}"; do
        exec {fd}>&-
    done
    routing_fds=()
    threads=1
}

work=$(mktemp -d "$TMPDIR/kinphase-flow.XXXXXX")
if [ "${FLOW_KEEP:-0}" = 1 ]; then
    echo "flow: work folder $work (kept)"
else
    trap 'rm -rf "$work"' EXIT
fi

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
# Yosys's abc wants TMPDIR=/tmp. Tools that look for a home get the work
# folder, so an empty HOME serves.
start=$(date +%s.%N)
read -r cpu_before < <(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
if [ "$mode" = flow ]; then
    # One make a step group, each on the slots it holds; make takes up
    # from the last group's results.
    orfs() {
        if ! env TMPDIR=/tmp HOME="$work" \
                make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
                KINPHASE_ROOT="$root" WORK_HOME="$work" NUM_CORES="$threads" \
                "$@" >> "$work/flow.log" 2>&1; then
            cp "$work/flow.log" "$out/" 2> /dev/null || true
            tail -n 40 "$work/flow.log"
            fail "the flow failed at make $*, see $out/flow.log"
        fi
    }
    orfs cts
    take_routing_slots
    routing_threads=$threads
    orfs route
    give_routing_slots
    orfs finish
    cp "$work/flow.log" "$out/"

    results=$work/results/asap7/kinphase/base
    logs=$work/logs/asap7/kinphase/base
    reports=$work/reports/asap7/kinphase/base
    for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
                "$logs/5_2_route.json" "$reports/synth_stat.txt"; do
        [ -s "$file" ] || fail "the flow left no $(basename "$file")"
    done
    cp "$logs/5_2_route.json" "$reports/synth_stat.txt" "$out/"
    for file in "$reports"/5_route_drc.rpt "$reports"/6_finish.rpt; do
        [ -f "$file" ] && cp "$file" "$out/"
    done

    # Routed layout for a later retime, also in a copy of the tree
    rm -rf "$keep"
    mkdir -p "$keep"
    cp "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
       "$logs/5_2_route.json" "$keep/"
fi
for file in "$keep/6_final.odb" "$keep/6_final.spef"; do
    [ -s "$file" ] || fail "no kept layout $file; flow/run.sh must run first"
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# The Liberty of each corner, as the flow's platform lists them.
libs() {
    make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" KINPHASE_ROOT="$root" \
        WORK_HOME="$work" HOME="$work" "print-$1" | sed -n "s/^$1: *//p"
}
slow_libs=$(libs WC_NLDM_LIB_FILES)
fast_libs=$(libs BC_NLDM_LIB_FILES)
typical_libs=$(libs TC_NLDM_LIB_FILES)
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] && [ -n "$typical_libs" ] ||
    fail "the platform's Liberty lists could not be read"

corners="slow fast"
[ "$mode" = retime ] || corners+=" typical"
for corner in $corners; do
    case $corner in
        slow) corner_libs=$slow_libs ;;
        fast) corner_libs=$fast_libs ;;
        typical) corner_libs=$typical_libs ;;
    esac
    if ! env HOME="$work" FIG_CORNER=$corner FIG_LIBS="$corner_libs" FIG_OUT="$out" \
            FIG_ODB="$keep/6_final.odb" FIG_SPEF="$keep/6_final.spef" \
            FIG_SDC="$root/flow/kinphase.sdc" \
            openroad -no_init -no_splash -threads "$threads" -exit flow/figures.tcl \
            > "$out/$corner.log" 2>&1; then
        tail -n 20 "$out/$corner.log"
        fail "the $corner timing failed, see $out/$corner.log"
    fi
done
end=$(date +%s.%N)
read -r cpu_after < <(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# One figure from a log, or the script stops: never a zero for a missing one.
figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$2" | tail -n 1)
    [[ $value =~ ^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
    echo "$value"
}

# Violations of detailed routing's last pass, from its metrics.
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$keep/5_2_route.json" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no detailedroute__route__drc_errors in 5_2_route.json"

slow_setup=$(figure slow_setup_slack_ps "$out/slow.log")
slow_hold=$(figure slow_hold_slack_ps "$out/slow.log")
fast_setup=$(figure fast_setup_slack_ps "$out/fast.log")
fast_hold=$(figure fast_hold_slack_ps "$out/fast.log")
slow_derate=$(figure slow_derate_pct "$out/slow.log")
fast_derate=$(figure fast_derate_pct "$out/fast.log")
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

echo "route_violations = $violations"
echo "setup_slack_ps = $(worst "$slow_setup" "$fast_setup")"
echo "hold_slack_ps = $(worst "$slow_hold" "$fast_hold")"
echo "derate_pct = $(worst "$slow_derate" "$fast_derate")"
echo "slow_setup_slack_ps = $slow_setup"
echo "slow_hold_slack_ps = $slow_hold"
echo "fast_setup_slack_ps = $fast_setup"
echo "fast_hold_slack_ps = $fast_hold"
if [ "$mode" = flow ]; then
    for name in cells cell_area_um2 core_area_um2 power_mw; do
        value=$(figure $name "$out/typical.log")
        echo "logic_$name = $value"
    done
fi
awk -v s="$start" -v e="$end" 'BEGIN { printf "flow_runtime_s = %.0f\n", e - s }'
awk -v b="$cpu_before" -v a="$cpu_after" -v t="$(getconf CLK_TCK)" \
    'BEGIN { printf "flow_cpu_s = %.0f\n", (a - b) / t }'
if [ "$mode" = flow ]; then
    echo "flow_threads = $routing_threads"
fi
[ "$mode" = flow ] || echo "retimed: the kept layout in $keep with flow/kinphase.sdc of $root"
echo "source: OpenROAD-flow-scripts ($flow_home), asap7, routed layout with OpenRCX parasitics; slack at slow and fast one corner a session with a 5 % derate, power at typical with the clocks at a 4.0 GHz input and pclk at 100 MHz"
