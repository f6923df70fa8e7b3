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
# a starved stage's 60 ps edge rather than the input clock's sharp one.

kpmeas=$(pwd)/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "sampler.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

edge=60e-12
t_first=100e-12
cycles=8
sweep_from=30
sweep_cycles=80

# frequency, span in half periods, line_out offset from in_n
cases="4.0e9 1 -10e-12
4.0e9 3 10e-12
3.2e9 1 10e-12
3.2e9 3 -10e-12"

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
# clock NAME PERIOD DELAY INVERT: pulse source and 100 ohm into NAME

clock() {
    local name=$1 period=$2 delay=$3 invert=$4 low=0 high='{vdd}'
    if [ "$invert" = 1 ]; then low='{vdd}'; high=0; fi
    echo "V$name ${name}_src 0 pulse($low $high {$t_first+$delay} $edge $edge {$period/2-$edge} $period)"
    echo "R$name ${name}_src $name {100*rscale}"
}

# trunk tap: buffer, trunk wire and the tap branches of 32 idle selectors,
# drawn as in the sampler's replica
trunk() {
    local name=$1
    echo "X$name ${name}_in $name vdd 0 dll_tapbuf"
    echo "C$name $name 0 {24.6f*wire*cscale}"
    echo "N${name}_tp ${name}_up $name vdd vdd pmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_sp 0 vdd ${name}_up vdd pmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_sn 0 0 ${name}_dn 0 nmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "N${name}_tn ${name}_dn $name 0 0 nmos_lvt l=20n nfin=4 m=32 \$ as in the replica load"
    echo "C${name}_up ${name}_up 0 {0.15f*wire*cscale} m=32"
    echo "C${name}_dn ${name}_dn 0 {0.15f*wire*cscale} m=32"
}

decision_deck=""
k=0
while read -r freq span offset; do
    period=$(awk -v f=$freq 'BEGIN { printf "%.6e", 1 / f }')
    tap2_delay=$(awk -v t=$period -v s=$span 'BEGIN { printf "%.6e", s * t / 4 }')
    line_delay=$(awk -v t=$period -v o=$offset 'BEGIN { printf "%.6e", t / 2 + o }')
    decision_deck+="* case $k: $freq Hz, span $span/2 of a period, line_out $offset from in_n
$(clock in_p$k $period 0 0)
$(clock in_n$k $period 0 1)
$(clock tap2_$k\_in $period $tap2_delay 0)
$(clock tap6_$k\_in $period $tap2_delay 1)
$(clock line_out$k $period $line_delay 0)
$(trunk tap2_$k)
$(trunk tap6_$k)
Xsampler$k tap2_$k tap6_$k line_out$k in_p$k in_n$k q2_$k q6_$k early$k vdd 0 dll_sampler
Cq2_$k q2_$k 0 {1.5f*cscale}
Cq6_$k q6_$k 0 {1.5f*cscale}
Cearly$k early$k 0 {1.5f*cscale}
"
    k=$((k + 1))
done <<< "$cases"
t_decision=$(awk -v f=$t_first -v n=$cycles 'BEGIN { printf "%.6e", f + n / 3.2e9 }')

# Sweep: in cycle n the taps lag their nominal place by (from + n) ps for
# the setup copy and lead it by as much for the hold copy.
period=250e-12
sweep_source() {
    local name=$1 invert=$2 sign=$3
    python3 - "$period" "$t_first" "$edge" "$sweep_from" "$sweep_cycles" "$invert" "$sign" "$name" <<'PY'
import sys

period, t_first, edge = (float(x) for x in sys.argv[1:4])
start, count, invert, sign = (int(x) for x in sys.argv[4:8])
name = sys.argv[8]
points = ["0 {0}".format("{vdd}" if invert else 0)]
for n in range(-1, count + 1):
    shift = sign * (start + max(n, 0)) * 1e-12
    rise = t_first + n * period + period / 4 + shift
    fall = rise + period / 2
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    if rise > 0:
        points += [f"{rise:.6e} {low}", f"{rise + edge:.6e} {high}",
                   f"{fall:.6e} {high}", f"{fall + edge:.6e} {low}"]
print(f"V{name} {name}_src 0 pwl(" + "\n+ ".join(points) + ")")
print(f"R{name} {name}_src {name} {{100*rscale}}")
PY
}
sweep_deck=""
for copy in setup hold; do
    sign=1
    [ $copy = hold ] && sign=-1
    sweep_deck+="* $copy side sweep
$(clock in_p_$copy $period 0 0)
$(clock in_n_$copy $period 0 1)
$(sweep_source tap2_$copy\_in 0 $sign)
$(sweep_source tap6_$copy\_in 1 $sign)
$(trunk tap2_$copy)
$(trunk tap6_$copy)
Xsampler_$copy tap2_$copy tap6_$copy 0 in_p_$copy in_n_$copy q2_$copy q6_$copy early_$copy vdd 0 dll_sampler
Cq2_$copy q2_$copy 0 {1.5f*cscale}
Cq6_$copy q6_$copy 0 {1.5f*cscale}
"
done
t_sweep=$(awk -v f=$t_first -v t=$period -v n=$sweep_cycles 'BEGIN { printf "%.6e", f + (n + 1) * t }')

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
.tran 1p $t_decision 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler_decisions.txt $(for k in 0 1 2 3; do echo -n "v(in_p$k) v(in_n$k) v(q2_$k) v(q6_$k) v(early$k) "; done)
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
.tran 1p $t_sweep 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler_sweep.txt v(in_p_setup) v(q2_setup) v(q6_setup) v(q2_hold) v(q6_hold)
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
"$kpmeas" decide --waves sampler_decisions.txt --vdd "$SIGNOFF_VDD" --clocks in_p0,in_p1,in_p2,in_p3 \
    --q2 q2_0,q2_1,q2_2,q2_3 --q6 q6_0,q6_1,q6_2,q6_3 --early early0,early1,early2,early3 \
    --expect 011,100,010,101

# q2 and q6 alone at 4.0 GHz, spans T/2 and 3T/2
"$kpmeas" decide --waves sampler_decisions.txt --vdd "$SIGNOFF_VDD" --clocks in_p0,in_p1 \
    --q2 q2_0,q2_1 --q6 q6_0,q6_1 --expect 01,10 --prefix harmonic --total harmonic_misread

# Margins. Edge n sees the setup copy's falling tap 2 shifted by from + n - 1
# ps (from at edge 0) and the hold copy's rising tap 2 shifted by from + n.
for side in setup hold; do
    delay=1
    [ $side = hold ] && delay=0
    "$kpmeas" margin --waves sampler_sweep.txt --vdd "$SIGNOFF_VDD" --clock in_p_setup --q2 q2_$side \
        --q6 q6_$side --expect 01 --first $sweep_from --delay $delay --cycles $sweep_cycles \
        --period $period --side $side
done
echo "source: schematic, corner $SIGNOFF_CORNER"
