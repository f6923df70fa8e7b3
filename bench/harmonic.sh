#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# harmonic.sh          harmonic-lock readings of the tap sampler
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# Only the path that makes q2 and q6 is simulated: the sampler with its
# replica tap buffer, the tap buffers of taps 2 and 6, and the trunk on both
# taps. Every sampler and tap buffer input stands for a line stage output,
# so it comes from a pwl source through a resistor with a starved stage's
# edge. The line level run by hand at 4.0 GHz (band 0, span near T/2) gave
# stage outputs of 40 to 58 ps from 20 to 80 % at tt, ss and ff, so the
# ramp is 85 ps (about 50 ps from 20 to 80 %).
#
# The decisions deck runs one copy at a span of T/2 and one at 3T/2. The
# sweep deck moves taps 2 and 6 by 1 ps a cycle towards the sampling edge,
# one copy from the setup side and one from the hold side. Each sweep starts
# well inside the margins read so far (66 to 84 ps setup, 46 to 55 ps hold
# at wire = 1) and ends well beyond them, because a sweep that never reads
# wrong, or reads wrong at once, fails the bench. The hold sweep starts at
# 10 ps, since with doubled wire loads at ss the hold margin fell below the
# 30 ps that the first sweep started from.
#
# CPU: 138 transistors a deck and about 0.6 time points a ps at a 2 ps
# step, about 45 s a corner. A 1 ps step (step=1p) gives the same figures.

kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "harmonic.sh: $kpmeas is not built, run make tools" >&2; exit 1; }
for cell in dll_sampler dll_tapbuf; do
    grep -qi "^ *\.subckt  *$cell " "$SIGNOFF_NETLIST" ||
        { echo "harmonic.sh: $cell is not in $SIGNOFF_NETLIST" >&2; exit 1; }
done

period=250e-12
first=100e-12
edge=85e-12
source_ohm=100
decision_cycles=10
sweep_cycles=70
setup_from=50
hold_from=10
step=${SIGNOFF_STEP:-2p}

# ---------------------------------------------------------------------------
# Sampler copies
# ---------------------------------------------------------------------------
# stimulus NAME ARGUMENTS...: the copy's sources into NAME.inc; prints the
# run's end in ps

stimulus() {
    local name=$1
    shift
    "$kpmeas" stimulus --copy "$name" --period $period --first $first --edge $edge --resistance $source_ohm \
        --out "$dir/$name.inc" "$@" > "$dir/$name.stop" ||
        { echo "harmonic.sh: kpmeas stimulus failed for $name" >&2; exit 1; }
    awk '$1 == "stop_ps" && $2 == "=" { found = 1; print $3 } END { exit !found }' "$dir/$name.stop" ||
        { echo "harmonic.sh: no stop_ps in $dir/$name.stop" >&2; exit 1; }
}

# trunk TAP: wire and the tap devices of the 32 selectors a tap reaches,
# drawn as the sampler's replica carries them
trunk() {
    local tap=$1
    cat <<NET
C$tap          $tap       0          {24.6f*wire*cscale}
N${tap}_p      ${tap}_up  $tap       vdd        vdd pmos_lvt l=20n nfin=4 m=32 \$ 32 selector tap devices
N${tap}_sp     0          vdd        ${tap}_up  vdd pmos_lvt l=20n nfin=4 m=32 \$ selector switch, held off
N${tap}_sn     0          0          ${tap}_dn  0   nmos_lvt l=20n nfin=4 m=32 \$ selector switch, held off
N${tap}_n      ${tap}_dn  $tap       0          0   nmos_lvt l=20n nfin=4 m=32 \$ 32 selector tap devices
C${tap}_up     ${tap}_up  0          {32*0.15f*wire*cscale}
C${tap}_dn     ${tap}_dn  0          {32*0.15f*wire*cscale}
NET
}

# copy NAME: sources, tap buffers, trunk and sampler
copy() {
    local name=$1 net
    echo ".include $dir/$name.inc"
    for net in in_p in_n line_out tap2_in tap6_in; do
        echo "C${net}_$name ${net}_$name 0 {0.5f*wire*cscale}"
    done
    echo "Xtap2_$name tap2_in_$name tap2_$name vdd 0 dll_tapbuf"
    echo "Xtap6_$name tap6_in_$name tap6_$name vdd 0 dll_tapbuf"
    trunk tap2_$name
    trunk tap6_$name
    echo "Xsampler_$name tap2_$name tap6_$name line_out_$name in_p_$name in_n_$name q2_$name q6_$name early_$name vdd 0 dll_sampler"

    # wire to the controller and its synchroniser flop's input
    for net in q2 q6 early; do
        echo "C${net}_$name ${net}_$name 0 {0.5f*wire*cscale+1f*cscale}"
    done
}

# deck NAME TITLE STOP COPY COPY
deck() {
    local name=$1 title=$2 stop=$3 first_copy=$4 second_copy=$5
    cat > "$dir/$name.sp" <<DECK
* kinphase tap sampler, $title
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}

$(copy $first_copy)

$(copy $second_copy)

.control
set wr_singlescale
set wr_vecnames
tran $step ${stop}p 0 $step
wrdata $name.txt v(in_p_$first_copy) v(q2_$first_copy) v(q6_$first_copy) v(in_p_$second_copy) v(q2_$second_copy) v(q6_$second_copy)
rusage all
quit
.endc
.end
DECK
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

decision_stop=$(stimulus half --cycles $decision_cycles --span 1)
stimulus three --cycles $decision_cycles --span 3 > /dev/null
deck decisions "spans of T/2 and 3T/2 at 4.0 GHz" "$decision_stop" half three

sweep_stop=$(stimulus setup --cycles $sweep_cycles --span 1 --side setup --sweep $setup_from)
stimulus hold --cycles $sweep_cycles --span 1 --side hold --sweep $hold_from > /dev/null
deck sweep "taps 2 and 6 moving towards the sampling edge at 4.0 GHz" "$sweep_stop" setup hold

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
for run in decisions sweep; do
    simulate $run $run.txt
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# case0 is the span of T/2 and case1 that of 3T/2.

"$kpmeas" harmonic --waves decisions.txt --vdd "$SIGNOFF_VDD" --clocks in_p_half,in_p_three \
    --q2 q2_half,q2_three --q6 q6_half,q6_three --spans 1,3
"$kpmeas" margin --waves sweep.txt --vdd "$SIGNOFF_VDD" --clock in_p_setup --q2 q2_setup --q6 q6_setup \
    --expect 01 --first $setup_from --cycles $sweep_cycles --period $period --side setup
"$kpmeas" margin --waves sweep.txt --vdd "$SIGNOFF_VDD" --clock in_p_hold --q2 q2_hold --q6 q6_hold \
    --expect 01 --first $hold_from --cycles $sweep_cycles --period $period --side hold

for run in decisions sweep; do
    echo "${run}_run_cpu_s = $(cat "$run.cpu")"
    echo "${run}_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$run.log")"
done
echo "source: schematic, corner $SIGNOFF_CORNER"
