#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# duty.sh              duty comparator decisions, offset and filter step
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"
source "$(dirname "${BASH_SOURCE[0]}")/package.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
mismatch=$root/bench/mismatch.py
[ -x "$kpmeas" ] || { echo "duty.sh: $kpmeas is not built (make tools)" >&2; exit 1; }
[ -f "$mismatch" ] || { echo "duty.sh: $mismatch is missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# Three decks, one lane_duty each run unless noted, all started with the
# filters at their settled voltages by .ic:
#
#   decide  outputs 0.5 % either side of equal duty at 3.2 GHz (high, low)
#           and 0.5 % high at 2.5 GHz (slow), three comparators, each
#           clocked by an eighth of its outputs 40 ps after a rising edge
#           of a, as the lane's q2 is, for ten decisions
#   offset  one deck a seed, every transistor with its threshold offset,
#           DC levels whose difference rises 0.25 mV a clock at a 1 GHz
#           clock, the filtered difference read at the comparator, and
#           one more deck without mismatch for the systematic offset
#   settle  a step of one trim code (vdd/64 of difference) on a, clock
#           held low, the filtered difference followed for 1.7 times half
#           a trim period at 4.0 GHz
#
# Sources start in the middle of a's high phase, where the first pole's
# ripple crosses its mean, so the .ic values are the outputs' mean levels.
#
# The clocked decks take a 20 ps maximum step, with breakpoints every 5 ps
# from 2 ps before each rising clock edge to 120 ps after it, where the
# sense amplifier regenerates. With a plain 3 ps maximum step every ff
# offset run stopped on "timestep too small" about 25 ps after an edge, and
# a window of 60 ps left a decision near the trip point at ss with fast
# passives to stop 69 ps after its edge. A run that still stops is
# repeated at a plain 2 ps. Costs on paper at 17 us a transistor and time
# point: decide 57 transistors and about 8,000 points (8 s), offset 19 and
# about 12,000 points (4 s) a run, settle 19 and about 2,200 points at
# 50 ps (1 s).

period=312.5e-12
slow_period=400e-12
edge=20e-12
clock_delay=40e-12
high_duty=0.505
low_duty=0.495
decisions=10

seeds=${SIGNOFF_MC_SEEDS:-8}
sigma=${SIGNOFF_MC_SIGMA:-0.015}
ramp_clock=1e-9
ramp_from=-7e-3
ramp_to=11e-3
ramp_step=0.25e-3

# The lane controller votes in the second half of its trim period, so a
# trim step must have settled by the first half's end at 4.0 GHz, counted
# in controller cycles of eight input cycles.
trim_log2=$(package_constant TRIM_PERIOD_LOG2)
settle_at=1e-9
settle_by=$(awk -v n="$trim_log2" 'BEGIN { printf "%.6e", 2 ^ (n - 1) * 8 / 4.0e9 }')
settle_stop=$(awk -v a=$settle_at -v b="$settle_by" 'BEGIN { printf "%.6e", a + 1.7 * b }')

coarse_step=20p
fine_step=2p

(( seeds >= 2 )) || { echo "duty.sh: at least two seeds are needed" >&2; exit 1; }

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

# dense NAME FIRST PERIOD COUNT: breakpoints around COUNT clock edges that
# begin at FIRST and every PERIOD after it. The source drives nothing but
# its own resistor and serves the time step alone.
dense() {
    echo "Vdense_$1 dense_$1 0 pwl(0 0"
    awk -v first="$2" -v per="$3" -v count="$4" 'BEGIN {
        for (k = 0; k < count; k++) {
            line = "+"
            for (t = -2e-12; t <= 120.1e-12; t += 5e-12)
                line = line sprintf(" %.6e 0", first + k * per + t)
            print line
        }
        print "+ )"
    }'
    echo "Rdense_$1 dense_$1 0 1k"
}

# ---------------------------------------------------------------------------
# Decision deck
# ---------------------------------------------------------------------------
# pair TAG DUTY PERIOD CLOCK: complementary outputs a (DUTY) and b through
# 1 kohm with the lane output's wire and sampler load, the comparator, and
# its .ic line. a starts high, falls at DUTY/2 of a period and rises again
# at 1 - DUTY/2.

pair() {
    local tag=$1 duty=$2 per=$3 clock=$4 delay width
    delay=$(calc "$duty * $per / 2 - $edge / 2")
    width=$(calc "(1 - $duty) * $per - $edge")
    cat <<PAIR
Va$tag  a${tag}_src 0 pulse({vdd} 0 $delay $edge $edge $width $per)
Vb$tag  b${tag}_src 0 pulse(0 {vdd} $delay $edge $edge $width $per)
Ra$tag  a${tag}_src a$tag 1k
Rb$tag  b${tag}_src b$tag 1k
Ca$tag  a$tag 0 {(0.5f*wire+2f)*cscale}
Cb$tag  b$tag 0 {(0.5f*wire+2f)*cscale}
X$tag   a$tag b$tag $clock dec$tag vdd$tag 0 lane_duty
Cdec$tag dec$tag 0 {1.5f*cscale}
PAIR
}

pair_ic() {
    local tag=$1 duty=$2
    echo "+ v(x$tag.a_mid)={$duty*vdd} v(x$tag.a_filt)={$duty*vdd}" \
         "v(x$tag.b_mid)={(1-$duty)*vdd} v(x$tag.b_filt)={(1-$duty)*vdd} v(dec$tag)=0"
}

# clock SOURCE NET PERIOD: q2-like clock at an eighth of PERIOD, rising
# 40 ps after the second rise of a whose duty is the high case's
clock_start() { calc "(2 - $high_duty / 2) * $1 + $clock_delay - $edge / 2"; }

clock() {
    local per=$3
    cat <<CLOCK
V$1 $1_src 0 pulse(0 {vdd} $(clock_start $per) $edge $edge {4*$per-$edge} {8*$per})
R$1 $1_src $2 2k
C$1 $2 0 {0.5f*wire*cscale}
CLOCK
}

decide_stop=$(calc "(2 - $high_duty / 2) * $period + $clock_delay + $decisions * 8 * $period + 20e-12")
decide_from=$(calc "(2 - $high_duty / 2) * $period + $clock_delay + 8 * $period")
decide_to=$(calc "$decide_from + 8 * 8 * $period")

decide_deck() {
    cat > "$dir/decide.sp" <<DECK
* lane_duty decisions at 3.2 and 2.5 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, one a comparator
Vddhigh vddhigh 0 {vdd}
Vddlow  vddlow  0 {vdd}
Vddslow vddslow 0 {vdd}

$(clock clk clk $period)
$(clock clks clk_slow $slow_period)

$(pair high $high_duty $period clk)
$(pair low $low_duty $period clk)
$(pair slow $high_duty $slow_period clk_slow)

.ic v(clk)=0 v(clk_slow)=0
$(pair_ic high $high_duty)
$(pair_ic low $low_duty)
$(pair_ic slow $high_duty)

$([ "$1" = dense ] && dense clk "$(clock_start $period)" "$(calc "8 * $period")" $decisions)
$([ "$1" = dense ] && dense clks "$(clock_start $slow_period)" "$(calc "8 * $slow_period")" $decisions)

.tran 1p $decide_stop 0 $([ "$1" = dense ] && echo $coarse_step || echo $fine_step)
.meas tran supply avg i(Vddhigh) from=$decide_from to=$decide_to
.meas tran filter avg par('(v(ahigh_src)*i(Vahigh)+v(bhigh_src)*i(Vbhigh))/vdd') from=$decide_from to=$decide_to

.control
set wr_singlescale
set wr_vecnames
run
wrdata decide.txt v(clk) v(clk_slow) v(dechigh) v(declow) v(decslow)
+ v(xhigh.a_filt) v(xhigh.b_filt) v(xlow.a_filt) v(xlow.b_filt) v(xslow.a_filt) v(xslow.b_filt)
rusage all
quit
.endc
.end
DECK
}

# ---------------------------------------------------------------------------
# Offset decks
# ---------------------------------------------------------------------------
# The filters lag the source ramp by about 11 ns (14 ns at ss), so the
# source runs to +11 mV for the filtered difference to pass +7 mV. A seed
# whose offset lies outside the ramp stops the bench, and one past 6 mV
# would alone put the eight seeds' figure past 7 mV.

ramp_edges=$(awk -v a=$ramp_from -v b=$ramp_to -v d=$ramp_step 'BEGIN { printf "%d", (b - a) / d + 0.5 }')
ramp_stop=$(calc "$ramp_edges * $ramp_clock + $ramp_clock / 2")

cat > "$dir/offset_top.spice" <<TOP
Vdd     vdd 0 {vdd}
Vclk    clk_src 0 pulse(0 {vdd} $(calc "$ramp_clock / 2") $edge $edge $(calc "$ramp_clock / 2 - $edge") $ramp_clock)
Rclk    clk_src clk 2k
Cclk    clk 0 {0.5f*wire*cscale}
Va      a_src 0 pwl(0 {vdd/2+$ramp_from/2} $ramp_stop {vdd/2+$ramp_to/2})
Vb      b_src 0 pwl(0 {vdd/2-$ramp_from/2} $ramp_stop {vdd/2-$ramp_to/2})
Ra      a_src a 1k
Rb      b_src b 1k
Ca      a 0 {(0.5f*wire+2f)*cscale}
Cb      b 0 {(0.5f*wire+2f)*cscale}
Xduty   a b clk dec vdd 0 lane_duty
Cdec    dec 0 {1.5f*cscale}
TOP

offset_deck() {
    local folder=$1
    cat > "$folder/offset.sp" <<DECK
* lane_duty offset, seed ${folder##*_}
.include $SIGNOFF_HEADER
.include $folder/offset.spice

.ic v(clk)=0 v(dec)=0
+ v(xduty.a_mid)={vdd/2+$ramp_from/2} v(xduty.a_filt)={vdd/2+$ramp_from/2}
+ v(xduty.b_mid)={vdd/2-$ramp_from/2} v(xduty.b_filt)={vdd/2-$ramp_from/2}
$([ "$2" = dense ] && dense clk "$(calc "$ramp_clock / 2")" $ramp_clock $ramp_edges)
.tran 1p $ramp_stop 0 $([ "$2" = dense ] && echo $coarse_step || echo $fine_step)

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset.txt v(clk) v(dec) v(xduty.a_filt) v(xduty.b_filt)
rusage all
quit
.endc
.end
DECK
}

# ---------------------------------------------------------------------------
# Settle deck
# ---------------------------------------------------------------------------
# With the clock held the comparator does not switch, so the run takes
# 50 ps steps.

cat > "$dir/settle.sp" <<DECK
* lane_duty filter step of one trim code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd     vdd 0 {vdd}
Vclk    clk 0 0
Va      a_src 0 pwl(0 {vdd/2} $settle_at {vdd/2} $(calc "$settle_at + $edge") {vdd/2+vdd/64})
Vb      b_src 0 {vdd/2}
Ra      a_src a 1k
Rb      b_src b 1k
Ca      a 0 {(0.5f*wire+2f)*cscale}
Cb      b 0 {(0.5f*wire+2f)*cscale}
Xduty   a b clk dec vdd 0 lane_duty
Cdec    dec 0 {1.5f*cscale}

.ic v(dec)=0 v(xduty.a_mid)={vdd/2} v(xduty.a_filt)={vdd/2} v(xduty.b_mid)={vdd/2} v(xduty.b_filt)={vdd/2}
.tran 1p $settle_stop 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(xduty.a_filt) v(xduty.b_filt)
rusage all
quit
.endc
.end
DECK

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# solve FOLDER DECK WRITER: the deck with dense breakpoints, and at the
# plain fine step if that aborts. NAME.attempts keeps the CPU seconds of
# every try, and NAME.aborted.log the first log.

solve() {
    local folder=$1 name=$2 writer=$3
    $writer "$folder" dense
    echo ${coarse_step%p} > "$folder/$name.step"
    if ( cd "$folder" && simulate "$name" "$name.txt" ); then
        cat "$folder/$name.cpu" > "$folder/$name.attempts"
        return
    fi
    cat "$folder/$name.cpu" > "$folder/$name.attempts"
    cp "$folder/$name.log" "$folder/$name.aborted.log"
    echo "duty.sh: repeating $folder/$name at a plain $fine_step" >&2
    $writer "$folder" plain
    echo ${fine_step%p} > "$folder/$name.step"
    ( cd "$folder" && simulate "$name" "$name.txt" )
    cat "$folder/$name.cpu" >> "$folder/$name.attempts"
}

decide_writer() { decide_deck "$2"; }
offset_writer() { offset_deck "$1" "$2"; }

solve "$dir" decide decide_writer
( cd "$dir" && simulate settle settle.txt )

# seed 0 is the netlist without mismatch, kept out of the spread
echo "seed offset_mv" > "$dir/offsets.txt"
for seed in $(seq 0 "$seeds"); do
    folder=$dir/seed_$seed
    mkdir -p "$folder"
    python3 "$mismatch" --seed "$seed" --sigma "$( (( seed )) && echo "$sigma" || echo 0)" \
        --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" --top "$dir/offset_top.spice" \
        --out "$folder/offset.spice" --draws "$folder/draws.txt"
    solve "$folder" offset offset_writer
    "$kpmeas" offset --waves "$folder/offset.txt" --vdd "$SIGNOFF_VDD" --clock clk --dec dec \
        --plus xduty.a_filt --minus xduty.b_filt > "$folder/offset.out"
    offset=$(value "$folder/offset.out" offset_mv)
    [ -n "$offset" ] || { echo "duty.sh: seed $seed has no offset_mv" >&2; exit 1; }
    (( seed == 0 )) || echo "$seed $offset" >> "$dir/offsets.txt"
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

"$kpmeas" duty --waves "$dir/decide.txt" --vdd "$SIGNOFF_VDD" --names high,low,slow \
    --clocks clk,clk,clk_slow --periods $period,$period,$slow_period \
    --dec dechigh,declow,decslow --plus xhigh.a_filt,xlow.a_filt,xslow.a_filt \
    --minus xhigh.b_filt,xlow.b_filt,xslow.b_filt --expect 1,0,1
"$kpmeas" offsets --table "$dir/offsets.txt"
echo "nominal_offset_mv = $(value "$dir/seed_0/offset.out" offset_mv)"
"$kpmeas" settle --waves "$dir/settle.txt" --plus xduty.a_filt --minus xduty.b_filt \
    --at "$settle_at" --step "$(calc "$SIGNOFF_VDD / 64")" --by "$settle_by"
"$kpmeas" supply --log "$dir/decide.log" --measure supply --name duty_power_uw --unit uw --vdd "$SIGNOFF_VDD"
"$kpmeas" supply --log "$dir/decide.log" --measure filter --name duty_filter_uw --unit uw --vdd "$SIGNOFF_VDD"

# CPU seconds add every attempt of a run
points() { awk '/Transient timepoints/ { print $4 }' "$1"; }
seconds() { awk '{ s += $1 } END { printf "%.2f", s }' "$@"; }
echo "decide_cpu_s = $(seconds "$dir/decide.attempts")"
echo "decide_points = $(points "$dir/decide.log")"
echo "decide_step_ps = $(cat "$dir/decide.step")"
echo "settle_cpu_s = $(seconds "$dir/settle.cpu")"
echo "settle_points = $(points "$dir/settle.log")"
for seed in $(seq 0 "$seeds"); do
    echo "seed_${seed}_cpu_s = $(seconds "$dir/seed_$seed/offset.attempts")"
    echo "seed_${seed}_points = $(points "$dir/seed_$seed/offset.log")"
    echo "seed_${seed}_step_ps = $(cat "$dir/seed_$seed/offset.step")"
done
echo "duty_cpu_s = $(seconds "$dir/decide.attempts" "$dir/settle.cpu" "$dir"/seed_*/offset.attempts)"
echo "source: schematic, corner $SIGNOFF_CORNER"
