#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sampler.sh           tap sampler decisions and setup margin
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

dir=$SIGNOFF_DIR

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# Four samplers at 4.0 and 3.2 GHz with spans of T/2 and 3T/2. Taps 2 and 6
# come from delayed copies of in_p through tap buffers loaded like the
# trunk, and line_out sits 10 ps before or after in_n. A fifth and sixth
# sampler at 4.0 GHz and span T/2 see taps 2 and 6 move 1 ps a cycle towards
# the sampling edge, from the setup side and from the hold side.
# Every sampler input is a line stage output in the DLL, so every source has
# a starved stage's edge (about 50 ps from 20 to 80 %, an 85 ps ramp)
# rather than the input clock's sharp one.

kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "sampler.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

edge=85e-12
first=100e-12
source_ohm=100
sweep_from=30
sweep_cycles=80
sweep_period=250e-12

# copy name, period, cycles, span in half periods, line_out offset from in_n
cases="c0 250e-12 10 1 -10e-12
c1 250e-12 10 3 10e-12
c2 312.5e-12 8 1 10e-12
c3 312.5e-12 8 3 -10e-12"

# a stand-in buffer while the trunk buffer has no netlist of its own
standin=""
if ! grep -qi '^ *\.subckt  *dll_tapbuf ' "$SIGNOFF_NETLIST"; then
    standin="* stand-in for dll_tapbuf, two inverters
.subckt dll_tapbuf in out vdd vss
N1 mid in  vss vss nmos_lvt l=20n nfin=4  $ a third of the output stage
N2 mid in  vdd vdd pmos_lvt l=20n nfin=4  $ same as N1
N3 out mid vss vss nmos_lvt l=20n nfin=12 $ 30 fF of trunk in about 20 ps
N4 out mid vdd vdd pmos_lvt l=20n nfin=12 $ same as N3
C1 mid vss {0.15f*wire*cscale}
.ends dll_tapbuf"
fi

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
# stimulus NAME PERIOD ARGUMENTS...: the copy's sources into NAME.inc;
# prints the run's end in ps

stimulus() {
    local name=$1 period=$2
    shift 2
    "$kpmeas" stimulus --copy "$name" --period "$period" --first $first --edge $edge --resistance $source_ohm \
        --out "$dir/$name.inc" "$@" > "$dir/$name.stop" ||
        { echo "sampler.sh: kpmeas stimulus failed for $name" >&2; exit 1; }
    awk '$1 == "stop_ps" && $2 == "=" { found = 1; print $3 } END { exit !found }' "$dir/$name.stop" ||
        { echo "sampler.sh: no stop_ps in $dir/$name.stop" >&2; exit 1; }
}

# trunk INPUT TAP: buffer, trunk wire and the tap branches of 32 idle
# selectors, drawn as in the sampler's replica
trunk() {
    local input=$1 name=$2
    echo "X$name $input $name vdd 0 dll_tapbuf"
    echo "C$name $name 0 {24.6f*wire*cscale}"
    echo "N${name}_tp ${name}_up $name vdd vdd pmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_sp 0 vdd ${name}_up vdd pmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_sn 0 0 ${name}_dn 0 nmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_tn ${name}_dn $name 0 0 nmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "C${name}_up ${name}_up 0 {0.15f*wire*cscale} m=32"
    echo "C${name}_dn ${name}_dn 0 {0.15f*wire*cscale} m=32"
}

# sampler NAME: trunk taps, sampler and its output loads
sampler() {
    local name=$1
    echo ".include $dir/$name.inc"
    trunk tap2_in_$name tap2_$name
    trunk tap6_in_$name tap6_$name
    echo "Xsampler_$name tap2_$name tap6_$name line_out_$name in_p_$name in_n_$name q2_$name q6_$name early_$name vdd 0 dll_sampler"
    echo "Cq2_$name q2_$name 0 {1.5f*cscale}"
    echo "Cq6_$name q6_$name 0 {1.5f*cscale}"
    echo "Cearly_$name early_$name 0 {1.5f*cscale}"
}

decision_deck=""
t_decision=0
while read -r name period cycles span offset; do
    stop=$(stimulus $name $period --cycles $cycles --span $span --line-offset $offset)
    t_decision=$(awk -v a=$t_decision -v b=$stop 'BEGIN { print (b > a ? b : a) }')
    decision_deck+="$(sampler $name)
"
done <<< "$cases"

sweep_deck=""
for side in setup hold; do
    t_sweep=$(stimulus $side $sweep_period --cycles $sweep_cycles --span 1 --side $side --sweep $sweep_from)
    sweep_deck+="$(sampler $side)
"
done

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

cat > "$dir/sampler_decisions.sp" <<DECK
* dll_sampler decisions at two frequencies and two spans
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$standin

Vdd vdd 0 {vdd}
$decision_deck
.tran 1p ${t_decision}p 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler_decisions.txt $(for k in 0 1 2 3; do echo -n "v(in_p_c$k) v(in_n_c$k) v(q2_c$k) v(q6_c$k) v(early_c$k) "; done)
quit
.endc
.end
DECK

cat > "$dir/sampler_sweep.sp" <<DECK
* dll_sampler with taps 2 and 6 moving towards the sampling edge
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$standin

Vdd vdd 0 {vdd}
$sweep_deck
.tran 1p ${t_sweep}p 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler_sweep.txt v(in_p_setup) v(q2_setup) v(q6_setup) v(in_p_hold) v(q2_hold) v(q6_hold)
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

cd "$dir"
for deck in sampler_decisions sampler_sweep; do
    simulate $deck $deck.txt
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

[ -z "$standin" ] || echo "tap_buffer = stand-in"

# decisions, read before every sampling edge after the first two
"$kpmeas" decide --waves sampler_decisions.txt --vdd "$SIGNOFF_VDD" --clocks in_p_c0,in_p_c1,in_p_c2,in_p_c3 \
    --q2 q2_c0,q2_c1,q2_c2,q2_c3 --q6 q6_c0,q6_c1,q6_c2,q6_c3 --early early_c0,early_c1,early_c2,early_c3 \
    --expect 011,100,010,101

# q2 and q6 alone at 4.0 GHz, spans T/2 and 3T/2
"$kpmeas" harmonic --waves sampler_decisions.txt --vdd "$SIGNOFF_VDD" --clocks in_p_c0,in_p_c1 \
    --q2 q2_c0,q2_c1 --q6 q6_c0,q6_c1 --spans 1,3 --prefix harmonic --total harmonic_misread

for side in setup hold; do
    "$kpmeas" margin --waves sampler_sweep.txt --vdd "$SIGNOFF_VDD" --clock in_p_$side --q2 q2_$side \
        --q6 q6_$side --expect 01 --first $sweep_from --cycles $sweep_cycles --period $sweep_period --side $side
done
echo "source: schematic, corner $SIGNOFF_CORNER"
