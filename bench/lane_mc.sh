#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# lane_mc.sh           lane duty cycle after trim over seeded mismatch
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"
source "$(dirname "${BASH_SOURCE[0]}")/package.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
kpmeas=$root/build/tools/kpmeas
mismatch=$root/bench/mismatch.py
[ -x "$kpmeas" ] || { echo "lane_mc.sh: $kpmeas is not built (make tools)" >&2; exit 1; }
[ -f "$mismatch" ] || { echo "lane_mc.sh: $mismatch is missing" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# 3.2 GHz from eight bench taps, exact eighths of a period, through the real
# tap buffers and trunk. A seed's deck holds all four shifters (selectors and
# interpolators), the interleaver, the frame divider and both duty
# comparators, because the select flops of one pair are clocked by the other
# pair's shifters. Both pairs are therefore trimmed and judged on every seed.
# The code registers are left out and their select and weight outputs are
# static levels, since the codes do not move during a run.
#
# Every run is two periods long and starts from the node voltages at the end
# of the run before it, solved with those nodes held. A code change then
# settles within the first period, and the second period gives each output's
# duty and mean level. A nominal run without mismatch, from power-up, gives
# the first state of every seed.
#
# The nodes are held by pin sources that let go after the operating point,
# not by .ic. ngspice clears the matrix row of every .ic node against every
# node of the circuit on each Newton iteration of the operating point, which
# took more than half of a run's CPU. A pin gives the same start.
#
# Trim follows the lane controller in half codes: trim t puts shifter k+2
# on its code plus t >> 1 with the half-code trim (code bit 7) set when t is
# odd. Start at trim 0, step half a code earlier when out_k's duty is higher
# and half a code later when it is lower, stop at the first decision that
# reverses the one before, and keep both trims of that dither. Each
# decision is a comparator run at that trim's levels: a run starts its comparators' filter nodes at the levels that the
# run before it gave (the outputs' means plus each node's own ripple at that
# instant, from kpmeas filters), solves the preamplifiers and the resetting
# sense amplifiers with those nodes held, and its first frame clock edge,
# about 190 ps in, decides. This is sound because the filters settle over
# tens of nanoseconds: by that edge the run's own outputs, a code away, have
# moved the filtered levels by well under 0.1 mV, against the 8 to 11 mV
# that one code moves their difference, and a seed held at one code for
# 30 ns kept its decisions with its filtered difference settling within
# 0.7 mV of the start (design note "Duty decisions that lagged one code
# behind"), and half a code moves it by 4 to 6 mV. The run already holds
# the next trim, guessed onwards, so a walk of n half codes costs n + 1 runs
# and a wrong guess one more.

period=312.5e-12
edge=60e-12
t_first=40e-12
seeds=${SIGNOFF_MC_SEEDS:-8}
jobs=${SIGNOFF_MC_JOBS:-8}
sigma=${SIGNOFF_MC_SIGMA:-0.015}
step=${SIGNOFF_MC_STEP:-2}
retry_step=1
# Newton tolerances, chosen by the study in the design note "Time step of
# the loop bench": every seed's trim walk and dither codes as at the defaults
tolerances="reltol=3e-3 vntol=3e-5 abstol=1e-11"
nominal_cycles=8
max_runs=32

code_count=$(package_constant CODE_COUNT)
shifter_count=$(package_constant SHIFTER_COUNT)
trim_width=$(package_constant TRIM_WIDTH)
quarter=$((code_count / shifter_count))
trim_lowest=$(( -(1 << (trim_width - 1)) ))
trim_highest=$(( (1 << (trim_width - 1)) - 1 ))

# SIGNOFF_MC_LIST (seed numbers joined by commas) runs those seeds in place
# of 1 to SIGNOFF_MC_SEEDS, to repeat chosen seeds of a longer run by hand.
list=${SIGNOFF_MC_LIST:-}
if [ -n "$list" ]; then
    [ -z "${SIGNOFF_MC_SEEDS:-}" ] || { echo "lane_mc.sh: give SIGNOFF_MC_SEEDS or SIGNOFF_MC_LIST, not both" >&2; exit 1; }
    [[ $list =~ ^[1-9][0-9]*(,[1-9][0-9]*)*$ ]] ||
        { echo "lane_mc.sh: SIGNOFF_MC_LIST '$list' is not seed numbers joined by commas" >&2; exit 1; }
    seed_list=(${list//,/ })
    [ "$(printf '%s\n' "${seed_list[@]}" | sort -u | wc -l)" -eq ${#seed_list[@]} ] ||
        { echo "lane_mc.sh: SIGNOFF_MC_LIST '$list' repeats a seed" >&2; exit 1; }
else
    [[ $seeds =~ ^[0-9]+$ ]] || { echo "lane_mc.sh: SIGNOFF_MC_SEEDS '$seeds' is not a number" >&2; exit 1; }
    seed_list=($(seq 1 "$seeds"))
fi
seeds=${#seed_list[@]}
(( seeds >= 2 )) || { echo "lane_mc.sh: at least two seeds are needed" >&2; exit 1; }
(( jobs >= 1 )) || { echo "lane_mc.sh: SIGNOFF_MC_JOBS must be at least 1" >&2; exit 1; }
grep -qi '^ *\.subckt  *lane_duty ' "$SIGNOFF_NETLIST" ||
    { echo "lane_mc.sh: no lane_duty subcircuit in $SIGNOFF_NETLIST" >&2; exit 1; }

at() { awk -v t=$period -v n="$1" -v d="${2:-0}" 'BEGIN { printf "%.6e", n * t + d }'; }
value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
# Instance names of the path start with xsel, xint, xilv and xduty, and only
# those get threshold draws. The tap buffers and trunk loads stay nominal,
# since tap errors belong to the line bench.

only='^x(sel|int|ilv|duty)'

# tap trunk: buffer, wire, and the tap branches of the other three lanes'
# 24 selectors, three of which select the tap
trunk() {
    local k=$1
    cat <<TAP
Xbuf$k       tap${k}_in   tap$k   vdd      0    dll_tapbuf
Ctrunk$k     tap$k        0 {24.6f*wire*cscale}
Ntapp_on$k   up_on$k      tap$k   vdd      vdd  pmos_lvt l=20n nfin=4 m=3  \$ selector tap device, three lanes select
Nswp_on$k    sel_out$k    0       up_on$k  vdd  pmos_lvt l=20n nfin=4 m=3  \$ selector switch, on
Nswn_on$k    sel_out$k    vdd     dn_on$k  0    nmos_lvt l=20n nfin=4 m=3  \$ selector switch, on
Ntapn_on$k   dn_on$k      tap$k   0        0    nmos_lvt l=20n nfin=4 m=3  \$ selector tap device, three lanes select
Ntapp_idle$k up_idle$k    tap$k   vdd      vdd  pmos_lvt l=20n nfin=4 m=21 \$ selector tap device, 21 idle
Ntapn_idle$k dn_idle$k    tap$k   0        0    nmos_lvt l=20n nfin=4 m=21 \$ selector tap device, 21 idle
Cup_on$k     up_on$k      0 {3*0.15f*wire*cscale}
Cdn_on$k     dn_on$k      0 {3*0.15f*wire*cscale}
Cup_idle$k   up_idle$k    0 {21*0.15f*wire*cscale}
Cdn_idle$k   dn_idle$k    0 {21*0.15f*wire*cscale}
Csel_out$k   sel_out$k    0 {3*2f*wire*cscale}
TAP
}

# shifter without its code register, wired as in the lane_shifter level
shifter() {
    local k=$1 i taps="tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7" select="" rotated="" weights=""
    for i in 0 1 2 3 4 5 6 7; do
        select+=" sel${k}_$i"
        rotated+=" sel${k}_$(( (i + 7) % 8 ))"
    done
    for i in $(seq 0 15); do
        weights+=" w${k}_$i"
    done
    echo "Xsela$k $taps$select a$k vdd 0 lane_sel8"
    echo "Xselb$k $taps$rotated b$k vdd 0 lane_sel8"
    echo "Xint$k a$k b$k$weights trimb$k s$k sbar$k vdd 0 lane_interp"
    echo "Ctrimb$k trimb$k 0 {0.5f*wire*cscale}"
    echo "Ca$k    a$k    0 {0.5f*wire*cscale}"
    echo "Cb$k    b$k    0 {0.5f*wire*cscale}"
    echo "Cs$k    s$k    0 {0.5f*wire*cscale}"
    echo "Csbar$k sbar$k 0 {0.5f*wire*cscale}"
    for i in 0 1 2 3 4 5 6 7; do
        echo "Csel${k}_$i sel${k}_$i 0 {2f*wire*cscale}"
    done
    for i in $(seq 0 15); do
        echo "Cw${k}_$i w${k}_$i 0 {1f*wire*cscale}"
    done
}

# Each output carries its wire and 2 fF of sampler input as in the lane
# level, out0 the frame divider and the others its 0.9 fF balance, and
# 0.67 fF for the clock input of the code register that it clocks (measured
# at tt from the charge lane_codereg draws over a clock swing).
output_load() {
    local k=$1
    echo "Cout$k  out$k 0 {0.5f*wire*cscale}"
    echo "Csmp$k  out$k 0 {2f*cscale}"
    (( k == 0 )) || echo "Cbal$k  out$k 0 {0.9f*cscale}"
    echo "Cclk$k  out$k 0 {0.67f*cscale}"
}

# duty comparators, clocked from the frame count as in the lane
clock_count=3
filter_nodes='^xduty(02|13)\.[ab]_(mid|filt)$'
amplifier_nodes='^xduty(02|13)\.(pre_|sense_|clkb)'
filter_inputs=(xduty02.a_mid:out0 xduty02.a_filt:out0 xduty02.b_mid:out2 xduty02.b_filt:out2
               xduty13.a_mid:out1 xduty13.a_filt:out1 xduty13.b_mid:out3 xduty13.b_filt:out3)
filter_columns() { local node; for node in "${filter_inputs[@]}"; do echo -n "v(${node%%:*}) "; done; }

comparators() {
    echo "Xdiv    out0 rst_n frame0 frame1 frame2 vdd 0 clk_div8"
    echo "Xduty02 out0 out2 frame2 dec02 vdd 0 lane_duty"
    echo "Xduty13 out1 out3 frame2 dec13 vdd 0 lane_duty"
    for net in frame0 frame1 frame2; do
        echo "C$net $net 0 {0.5f*wire*cscale}"
    done
    echo "Cdec02 dec02 0 {1f*wire*cscale}"
    echo "Cdec13 dec13 0 {1f*wire*cscale}"
}

{
    echo "* taps"
    for k in 0 1 2 3 4 5 6 7; do trunk $k; done
    echo "* shifters"
    for k in 0 1 2 3; do shifter $k; done
    echo "* interleaver"
    echo "Xilv s0 s1 s2 s3 sbar0 sbar1 sbar2 sbar3 rst_n out0 out1 out2 out3 vdd 0 lane_interleave"
    for k in 0 1 2 3; do output_load $k; done
    echo "* comparators"
    comparators
} > "$dir/path.spice"

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
# At the start of every run, and so at the end of every run, taps 0 to 3 are
# low and about to rise and taps 4 to 7 high and about to fall. The 60 ps
# edges are those of a line stage. With half_turn=1 every run starts half a
# period later, with taps 0 to 3 high and about to fall.
half_turn=0

taps() {
    local k start
    for k in 0 1 2 3 4 5 6 7; do
        start=$(awk -v t=$period -v f=$t_first -v e=$edge -v k=$(( k % 4 )) 'BEGIN { printf "%.6e", f + k * t / 8 - e / 2 }')
        if (( (k < 4) != half_turn )); then
            echo "Vtap$k tap${k}_src 0 pulse(0 {vdd} $start $edge $edge {$period/2-$edge} $period)"
        else
            echo "Vtap$k tap${k}_src 0 pulse({vdd} 0 $start $edge $edge {$period/2-$edge} $period)"
        fi
        echo "Rtap$k tap${k}_src tap${k}_in {100*rscale}"
    done
}

# code_levels SHIFTER CODE HALF HIGH: static select, weight and trim levels
# of one code, HALF 1 for the half-code trim (trimb low)
code_levels() {
    local k=$1 code=$(( $2 )) half=$3 high=$4 tap fine i
    tap=$(( code / 16 ))
    fine=$(( code % 16 ))
    for i in 0 1 2 3 4 5 6 7; do
        (( i == tap )) && echo "Vsel${k}_$i sel${k}_$i 0 $high" || echo "Vsel${k}_$i sel${k}_$i 0 0"
    done
    for i in $(seq 0 15); do
        (( i < fine )) && echo "Vw${k}_$i w${k}_$i 0 $high" || echo "Vw${k}_$i w${k}_$i 0 0"
    done
    (( half )) && echo "Vtrimb$k trimb$k 0 0" || echo "Vtrimb$k trimb$k 0 $high"
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# deck FOLDER NAME NETLIST TRIM02 TRIM13 CYCLES STEP START: START is "power"
# for a ramped supply from zero, or a file of .ic lines to hold.

saved="v(out0) v(out1) v(out2) v(out3) v(frame2) v(dec02) v(dec13)"

deck() {
    local folder=$1 name=$2 netlist=$3 trim02=$4 trim13=$5 cycles=$6 run_step=$7 start=$8 high="{vdd}" k node
    local codes=(0 $quarter $(( 2 * quarter + (trim02 >> 1) )) $(( 3 * quarter + (trim13 >> 1) )))
    local halves=(0 0 $(( trim02 & 1 )) $(( trim13 & 1 )))
    [ "$start" != power ] || high="pwl(0 0 50p {vdd})"
    [ "$start" = power ] || pins "$start" > "$folder/$name.pins"
    {
        echo "* lane duty path, $name run, 3.2 GHz, codes ${codes[*]}, half codes ${halves[*]}"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $netlist"
        echo
        echo "* supplies and static levels"
        echo "Vdd   vdd   0 $high"
        echo "Vrstn rst_n 0 $high"
        for k in 0 1 2 3; do code_levels $k ${codes[$k]} ${halves[$k]} "$high"; done
        echo
        echo "* taps"
        taps
        echo
        if [ "$start" = power ]; then
            for node in "${filter_inputs[@]}"; do
                echo ".ic v(${node%%:*})=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')"
            done
            echo ".tran $period $(at $cycles) 0 ${run_step}p uic"
        else
            # The direct Newton attempt never converges with the comparators'
            # amplifier nodes free, and gmin stepping starts again from zero.
            echo ".options noopiter"
            echo ".include $folder/$name.pins"
            echo ".tran $period $(at $cycles) 0 ${run_step}p"
        fi
        cat <<CONTROL
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt $saved $(filter_columns)
rusage all
linearize
wrdata ${name}_state.txt all
quit
.endc
.end
CONTROL
    } > "$folder/$name.sp"
}

# ---------------------------------------------------------------------------
# Restart state
# ---------------------------------------------------------------------------
# state_ic STATE ROW PATTERN MODE: .ic lines of the node voltages in row ROW
# of a linearised state (0 is the run's start, -1 its end), keeping only the
# nodes that PATTERN matches (MODE keep) or leaving them out (MODE drop).

state_ic() {
    awk -v row="$2" -v pattern="$3" -v mode="$4" '
        NR == 1 { for (i = 2; i <= NF; i++) name[i] = $i; next }
        { rows[NR - 1] = $0 }
        END {
            n = (row < 0) ? NR - 1 : row + 1
            if (!(n in rows)) { print "lane_mc.sh: no row " row " in " FILENAME > "/dev/stderr"; exit 1 }
            split(rows[n], value)
            for (i = 2; i in name; i++)
                if (name[i] !~ /#/ && name[i] != "time" && ((name[i] ~ pattern) == (mode == "keep")))
                    printf ".ic v(%s)=%s\n", name[i], value[i]
        }' "$1"
}

# pins FILE: a pin source for every .ic line of FILE, which holds its node
# through the operating point and lets go at the first time step. Nodes that
# a bench source drives are left to the source. A pin of 1 MS holds a node
# within nanovolts of its value.
driven_nodes='^(vdd|rst_n|sel[0-3]_[0-7]|w[0-3]_([0-9]|1[0-5])|trimb[0-3]|tap[0-7]_src)$'

pins() {
    awk -v driven="$driven_nodes" '
        $0 !~ /^\.ic v\([^()= ]+\)=[-+0-9.eE]+$/ {
            print "lane_mc.sh: line " FNR " of " FILENAME " is not a node voltage: " $0 > "/dev/stderr"
            failed = 1
            exit 1
        }
        {
            node = $0
            sub(/^\.ic v\(/, "", node)
            sub(/\)=.*$/, "", node)
            value = $0
            sub(/^.*\)=/, "", value)
            if (node !~ driven)
                printf "Bpin%d %s 0 i=(v(%s)-(%s))*(time>0?0:1e6)\n", ++count, node, node, value
        }
        END {
            if (!failed && count == 0) {
                print "lane_mc.sh: no node to hold in " FILENAME > "/dev/stderr"
                exit 1
            }
        }' "$1"
}

# The frame divider starts every run one count before the edge that clocks
# the comparators, so that they decide in the run's first period. Its state
# at that count comes from the nominal run, which passes every count, at the
# last row of the count (one a period) whose three bits stand within a tenth
# of the supply of their rails. With doubled wire loads the count changes
# on the rows, at the start of a period, so no row of the count is settled.
# Every run, the nominal one first, then starts half a period later, and the
# count changes between the rows. Runs with settled rows keep their start,
# because it fixes every seed's first state.
divider_nodes='^(xdiv\.|frame[012]$)'

divider_row() {
    awk -v count=$clock_count -v vdd="$SIGNOFF_VDD" '
        function settled(v) { return v < 0.1 * vdd || v > 0.9 * vdd }
        NR == 1 { for (i = 2; i <= NF; i++) column[$i] = i; next }
        {
            half = vdd / 2
            bits = ($column["frame2"] > half) * 4 + ($column["frame1"] > half) * 2 + ($column["frame0"] > half)
            steady = settled($column["frame0"]) && settled($column["frame1"]) && settled($column["frame2"])
            if (NR > 2 && bits == count && steady) found = NR - 2
        }
        END {
            if (found == "") { print "lane_mc.sh: no row of the nominal run holds count " count " with its bits settled" > "/dev/stderr"; exit 1 }
            print found
        }' "$1"
}

# ---------------------------------------------------------------------------
# Nominal run
# ---------------------------------------------------------------------------

nominal=$dir/nominal
mkdir -p "$nominal"
python3 "$mismatch" --seed 0 --sigma 0 --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" \
    --top "$dir/path.spice" --out "$nominal/path.spice"
deck "$nominal" nominal "$nominal/path.spice" 0 0 $nominal_cycles $step power
( cd "$nominal" && simulate nominal nominal.txt )
if ! count_row=$(divider_row "$nominal/nominal_state.txt" 2> "$nominal/divider_row.txt"); then
    cat "$nominal/divider_row.txt" >&2
    echo "lane_mc.sh: every run starts half a period later" >&2
    half_turn=1
    deck "$nominal" nominal "$nominal/path.spice" 0 0 $nominal_cycles $step power
    ( cd "$nominal" && simulate nominal nominal.txt )
    count_row=$(divider_row "$nominal/nominal_state.txt")
fi
echo "start_half_period = $half_turn"
state_ic "$nominal/nominal_state.txt" "$count_row" "$divider_nodes" keep > "$dir/divider.ic"
[ -s "$dir/divider.ic" ] || { echo "lane_mc.sh: no divider nodes in the nominal state" >&2; exit 1; }
"$kpmeas" levels --waves "$nominal/nominal.txt" --out out0,out1,out2,out3 --period $period --vdd "$SIGNOFF_VDD" \
    --from "$(at $((nominal_cycles - 1)))" --cycles 1 > "$nominal/levels.txt"

# A seed run's judged period starts midway between two output edges, in its
# second half period. A period from T to 2T started within a picosecond of
# out1's rise at ss, so a seed whose out1 came that much late counted two
# rises in it (design note "lane_mc periods that began on an edge").
last_rise=$("$kpmeas" edges --waves "$nominal/nominal.txt" --signal out0 --vdd "$SIGNOFF_VDD" |
    awk '$1 == "edge" { edge = $3 } END { print edge }')
[ -n "$last_rise" ] || { echo "lane_mc.sh: no out0 rise in the nominal run" >&2; exit 1; }
judged_from=$(awk -v r="$last_rise" -v t=$period 'BEGIN {
    phase = r - t * int(r / t)
    gap = phase + t / 8 - (t / 4) * int((phase + t / 8) / (t / 4))
    printf "%.6e", t / 2 + gap }')

# ---------------------------------------------------------------------------
# Seed runs
# ---------------------------------------------------------------------------

# solve FOLDER NAME TRIM02 TRIM13 START: a two-period run at the step, and at
# the retry step if that aborts
solve() {
    local folder=$1 name=$2
    deck "$folder" "$name" "$folder/path.spice" "$3" "$4" 2 $step "$5"
    echo $step > "$folder/$name.step"
    ( cd "$folder" && simulate "$name" "$name.txt" ) && return
    echo "lane_mc.sh: repeating $folder/$name at ${retry_step} ps" >&2
    deck "$folder" "$name" "$folder/path.spice" "$3" "$4" 2 $retry_step "$5"
    echo $retry_step > "$folder/$name.step"
    ( cd "$folder" && simulate "$name" "$name.txt" )
}

# walk_table PAIR: the pair's runs so far, for kpmeas trim
walk_table() {
    local pair=$1 i
    local -n codes=codes$pair levels_a=levels_a$pair levels_b=levels_b$pair decisions=decisions$pair
    echo "code level_a level_b higher"
    for i in "${!codes[@]}"; do
        echo "${codes[$i]} ${levels_a[$i]} ${levels_b[$i]} ${decisions[$i]}"
    done
}

run_seed() {
    local seed=$1 folder=$dir/seed_$1 run=0 name previous="" pair figure output
    local -A code=([02]=0 [13]=0) done=([02]=0 [13]=0) low=() high=()
    local -a codes02=() levels_a02=() levels_b02=() decisions02=()
    local -a codes13=() levels_a13=() levels_b13=() decisions13=()
    mkdir -p "$folder"
    python3 "$mismatch" --seed "$seed" --sigma "$sigma" --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" \
        --top "$dir/path.spice" --out "$folder/path.spice" --draws "$folder/draws.txt" --only "$only"

    while :; do
        name=run$run
        {
            if [ -z "$previous" ]; then
                state_ic "$nominal/nominal_state.txt" -1 "$divider_nodes|$amplifier_nodes" drop
            else
                state_ic "$folder/${previous}_state.txt" -1 "$divider_nodes|$amplifier_nodes|$filter_nodes" drop
                "$kpmeas" filters --waves "$folder/$previous.txt" --nodes "$(IFS=,; echo "${filter_inputs[*]}")" \
                    --period $period --from "$(at 1)" --cycles 1 |
                    awk '$2 == "=" { sub(/^start_/, "", $1); sub(/_v$/, "", $1); printf ".ic v(%s)=%s\n", $1, $3 }'
            fi
            cat "$dir/divider.ic"
        } > "$folder/$name.ic"
        solve "$folder" "$name" "${code[02]}" "${code[13]}" "$folder/$name.ic"
        "$kpmeas" levels --waves "$folder/$name.txt" --out out0,out1,out2,out3 --period $period \
            --vdd "$SIGNOFF_VDD" --from "$judged_from" --cycles 1 > "$folder/$name.levels"
        echo "$run ${code[02]} ${code[13]} $(cat "$folder/$name.cpu") $(awk '/Transient timepoints/ { print $4 }' "$folder/$name.log") $(cat "$folder/$name.step")" >> "$folder/runs.txt"

        # the first clock edge decided on the run before
        if [ -n "$previous" ]; then
            "$kpmeas" decided --waves "$folder/$name.txt" --clock frame2 --dec dec02,dec13 --vdd "$SIGNOFF_VDD" \
                --edge 1 --delay $period > "$folder/$name.decided"
            for pair in 02 13; do
                (( done[$pair] )) && continue
                local -n decisions=decisions$pair
                decisions[-1]=$(value "$folder/$name.decided" decided_dec$pair)
            done
        fi

        for pair in 02 13; do
            (( done[$pair] )) && continue
            local -n codes=codes$pair levels_a=levels_a$pair levels_b=levels_b$pair decisions=decisions$pair
            codes+=("${code[$pair]}")
            levels_a+=("$(value "$folder/$name.levels" "level_out${pair:0:1}_v")")
            levels_b+=("$(value "$folder/$name.levels" "level_out${pair:1:1}_v")")
            decisions+=(-1)
            walk_table $pair > "$folder/walk$pair.txt"
            "$kpmeas" trim --runs "$folder/walk$pair.txt" --lowest $trim_lowest --highest $trim_highest \
                > "$folder/trim$pair.txt"
            code[$pair]=$(value "$folder/trim$pair.txt" trim_next)
            if [ "$(value "$folder/trim$pair.txt" trim_done)" = 1 ]; then
                done[$pair]=1
                low[$pair]=$(value "$folder/trim$pair.txt" trim_low)
                high[$pair]=$(value "$folder/trim$pair.txt" trim_high)
            fi
        done
        (( !done[02] || !done[13] )) || break

        previous=$name
        run=$((run + 1))
        (( run < max_runs )) || { echo "lane_mc.sh: seed $seed has no dither after $max_runs runs" >&2; exit 1; }
    done

    # duties at the dither codes, each from the last run that held it
    for pair in 02 13; do
        for figure in low high; do
            local -n dither=$figure
            output=$(awk -v column=$(( pair == 2 ? 2 : 3 )) -v want="${dither[$pair]}" \
                '$column == want { found = $1 } END { print found }' "$folder/runs.txt")
            [ -n "$output" ] || { echo "lane_mc.sh: seed $seed holds no run at code ${dither[$pair]}" >&2; exit 1; }
            echo "$seed $(( pair == 2 ? 0 : 1 )) ${dither[$pair]} $(value "$folder/run$output.levels" "duty_out${pair:0:1}_pct") $(value "$folder/run$output.levels" "duty_out${pair:1:1}_pct")"
        done
    done > "$folder/dither.txt"
}

# At most $jobs seeds at once, one ngspice each, and every run waits for a
# shared slot.
declare -A running=()
failed=()
reap() {
    local pid status=0
    wait -n -p pid "${!running[@]}" || status=$?
    (( status == 0 )) || failed+=("${running[$pid]}")
    unset "running[$pid]"
}
for seed in "${seed_list[@]}"; do
    (( ${#running[@]} < jobs )) || reap
    run_seed "$seed" > "$dir/seed_$seed.out" 2>&1 &
    running[$!]=$seed
done
while (( ${#running[@]} )); do
    reap
done
if (( ${#failed[@]} )); then
    for seed in "${failed[@]}"; do
        echo "lane_mc.sh: seed $seed failed:" >&2
        cat "$dir/seed_$seed.out" >&2
    done
    exit 1
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

{
    echo "seed pair trim duty_a_pct duty_b_pct"
    for seed in "${seed_list[@]}"; do
        cat "$dir/seed_$seed/dither.txt"
    done
} > "$dir/dither.txt"
"$kpmeas" dutymc --table "$dir/dither.txt"

total=0
for seed in "${seed_list[@]}"; do
    while read -r run trim02 trim13 cpu points run_step; do
        echo "seed_${seed}_run${run}_trim02 = $trim02"
        echo "seed_${seed}_run${run}_trim13 = $trim13"
        echo "seed_${seed}_run${run}_cpu_s = $cpu"
        echo "seed_${seed}_run${run}_time_points = $points"
        echo "seed_${seed}_run${run}_step_ps = $run_step"
        total=$(awk -v a="$total" -v b="$cpu" 'BEGIN { print a + b }')
    done < "$dir/seed_$seed/runs.txt"
    echo "seed_${seed}_runs = $(wc -l < "$dir/seed_$seed/runs.txt")"
    awk -v seed=$seed '{
        name = sprintf("seed_%s_trim%s_%s", seed, $2 == 0 ? "02" : "13", NR % 2 ? "low" : "high")
        printf "%s = %s\n%s_out%d_pct = %s\n%s_out%d_pct = %s\n", name, $3, name, $2, $4, name, $2 + 2, $5
    }' "$dir/seed_$seed/dither.txt"
done
sed 's/^/nominal_/' "$nominal/levels.txt"
echo "judged_from_ps = $(awk -v f=$judged_from 'BEGIN { printf "%.3f", f * 1e12 }')"
echo "nominal_run_cpu_s = $(cat "$nominal/nominal.cpu")"
echo "nominal_run_time_points = $(awk '/Transient timepoints/ { print $4 }' "$nominal/nominal.log")"
echo "seed_runs_cpu_s = $total"
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER, $seeds seeds, both pairs on every seed"
