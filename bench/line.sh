#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# line.sh              delay line bands, loop gain, taps and drift
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"
source "$(dirname "${BASH_SOURCE[0]}")/pump_dc.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# The line runs open with vctrl from a source, on the dll level's own line
# (dll_line), so stage 0 and every stage load are those of the macro. Each
# band is one transient: vctrl sits at the slow end while the bias settles
# from the uic start, then ramps up across the lock window, and every line
# input edge gives one span. The span depends on the clock period by several
# percent, so the clock is chirped with the ramp and keeps its period near
# 2.4 spans, close to the lock condition of two. A band whose span passes
# 0.45 of its period is run again with a slower clock.
#
# The replica lags the ramp, so a ramped span belongs to a lower vctrl than
# the one at its middle. A run at 3.2 GHz with vctrl held, in the band
# nearest T/2 mid-window, measures that lag in time, and every band's spans
# are read again at their middle less the lag before any figure is taken.
# The lag moves the spans down by about 0.03 of vdd and the last span can
# fall one sample short of the ramp's end, so the ramp runs to 0.79 of vdd.
# The held run also gives the taps at lock and the power. Lock means what
# the loop holds, line_fb and line_ref rising together, so the run is
# repeated once, where the lag-corrected table puts a null detector error,
# when it misses by more than 0.5 ps.
#
# Drift: two held runs at 3.2 GHz in the lock band, at 0 and 100 C, with
# vctrl 0.04 of vdd below the lock vctrl and then as far above it. The
# second level is judged 1.2 ns after the step, about four of the
# replica's lag times. The vctrl that holds T/2 is read between the two
# spans of each run.
#
# CPU at tt, about 5 ms a time point: four sweeps of 5 to 7.5 thousand
# points at a 2 ps step, two lock runs of 4 thousand and two drift runs of
# 6.5 thousand at 1 ps, and the pump's DC sweeps, about 230 s in all. The
# sweeps at 1 ps give spans within 0.1 ps of these but take 300 s at tt and
# 380 s at ss.
#
# With wire loads other than nominal only the range rows read the bench, and
# their figures come from the lag-corrected band table alone. The four
# sweeps and the first lock run, whose lag corrects the table, are run, and
# the second lock run, the pump sweeps, the tap figures and the drift runs
# are not. At tt with wire = 2 that leaves 202 of 289 CPU seconds.
#
# Tables (SIGNOFF_TABLES=1): the model's span table must reach vdd, where the
# controller's preset starts the loop. Each ramp runs to vdd over the same
# cycles, and vctrl is then held at vdd for 0.9 ns before the spans of two
# more periods give the table's last row. A ramp carried on to vdd at the
# sign-off slope would cost 40 % more. The model also needs the time
# constant of the bias behind vctrl. The ramp lag cannot stand for it,
# because it also holds the span's offset between the chirped ramp and the
# held 3.2 GHz run (at ff it comes out negative), so the lock run goes on
# with vctrl stepped down by 0.03 of vdd and back, six periods each, and the
# spans' approach after each step gives the time constant. The second lock
# run, the pump sweep and the drift runs are left out.
#
# SIGNOFF_TABLES_BAND names the loop bench's band, the only one its model
# reads. The lags must still come from the band nearest T/2 mid-window, as in
# the full tables, because at ff the ramp lag of band 2 (+29 ps) and band 3
# (-99 ps) move band 2's table by 11 mV and the model's errors by 3 % of the
# start error. That band has been the loop's own or the next slower one at
# every corner, so those two are swept (band 3 with band 2).

kpmeas=$root/build/tools/kpmeas
[ -x "$kpmeas" ] || { echo "line.sh: $kpmeas is not built, run make tools" >&2; exit 1; }

lock_period=312.5e-12
half_ps=156.25
settle=2.5e-9
ramp_cycles=16
bottom=0.25
top=0.79
judged=3
sweep_step=2p
held_step=1p
# Newton tolerances stay at ngspice's defaults: in the study of the design
# note "Time step of the loop bench" both relaxed settings aborted three of
# the four sweeps at ff, whose repeats at 1 ps cost more than they saved
tolerances=""
drift_offset=0.04
drift_wait=1.2e-9
held_wait=0.9e-9
step_size=0.03
step_cycles=6
tables=${SIGNOFF_TABLES:-0}
[ "$tables" = 0 ] || top=1.0
wire=${SIGNOFF_WIRE:-1}
bands="0 1 2 3"
model_band=${SIGNOFF_TABLES_BAND:-}
if [ -n "$model_band" ]; then
    [ "$tables" = 1 ] && [[ $model_band =~ ^[0-3]$ ]] ||
        { echo "line.sh: SIGNOFF_TABLES_BAND takes a band from 0 to 3, and only with SIGNOFF_TABLES=1" >&2; exit 1; }
    bands="$model_band $((model_band + 1))"
    [ "$model_band" != 3 ] || bands="2 3"
fi
first_band=${bands%% *}

# spans near the ends of the ramp at tt, seconds
slow_spans=(180e-12 235e-12 305e-12 375e-12)
fast_spans=(85e-12  112e-12 142e-12 170e-12)

# corner factors on the slow and the fast end
case ${SIGNOFF_PROCESS:-tt} in
    ss) slow_scale=1.3; fast_scale=1.5 ;;
    ff) slow_scale=0.8; fast_scale=0.8 ;;
    *)  slow_scale=1.0; fast_scale=1.0 ;;
esac

window=(--lock-low "$(awk -v v=$vdd 'BEGIN { print 0.3 * v }')" --lock-high "$(awk -v v=$vdd 'BEGIN { print 0.7 * v }')")
mid=$(awk -v v=$vdd 'BEGIN { print 0.5 * v }')
cloop=$(awk -v c=$SIGNOFF_CSCALE 'BEGIN { printf "%.4e", 100e-15 * c }')

# figure FILE NAME: one figure of a kpmeas output, or the bench ends
figure() {
    local value
    value=$(awk -v name=$2 '$1 == name && $2 == "=" { print $3 }' "$1")
    [ -n "$value" ] || { echo "line.sh: $2 missing in $1" >&2; exit 1; }
    echo "$value"
}

# measure OUTPUT ARGUMENTS...: kpmeas into OUTPUT, ending the bench on a fault
measure() {
    local output=$1
    shift
    "$kpmeas" "$@" > "$output" || { echo "line.sh: kpmeas $1 failed on $output" >&2; exit 1; }
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# common NAME TITLE HEADER B1 B0 VCTRL CK_P CK_N writes the deck up to its
# control part

common() {
    local name=$1 title=$2 header=$3 b1=$4 b0=$5 vctrl=$6 ck_p=$7 ck_n=$8
    cat > "$dir/$name.sp" <<DECK
* kinphase delay line, $title
.include $header
.include $SIGNOFF_NETLIST
.include $root/spice/dll.spice

* supplies
Vdd    vdd  0 {vdd}
Vload  vddl 0 {vdd}

* input clock through the source resistance, 25 ps edges
Vck_p  ck_p_src 0 $ck_p
Vck_n  ck_n_src 0 $ck_n
Rck_p  ck_p_src ck_p {50*rscale}
Rck_n  ck_n_src ck_n {50*rscale}

* pump and logic stand-ins
Vctrl  vctrl 0 $vctrl
Ven    en    0 {vdd}
Vb0    b0    0 {$b0*vdd}
Vb1    b1    0 {$b1*vdd}

* line
Xline ck_p ck_n vctrl en b0 b1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ line_in line_in_n line_out line_ref line_fb line_clk vdd 0 dll_line

* sampler inputs
Xsample_buf        line_in sample_clock vdd 0 dll_tapbuf
Csample            sample_clock 0 {24.6f*wire*cscale+5f*cscale}
Nearly_clock_nmos  0   line_in_n 0   0   nmos_lvt l=20n nfin=6 \$ clock nmos gates of the sampler's early flop
Nearly_clock_pmos  vdd line_in_n vdd vdd pmos_lvt l=20n nfin=4 \$ clock pmos gates of the early flop
Nearly_data_nmos   0   line_out  0   0   nmos_lvt l=20n nfin=2 \$ data gate of the early flop

* trunk: wire and the tap devices of 32 selectors a tap
$(for k in 0 1 2 3 4 5 6 7; do
    echo "Ctrunk$k   tap$k 0 {24.6f*wire*cscale}"
    echo "Nselect${k}_p vddl tap$k vddl vddl pmos_lvt l=20n nfin=4 m=32 \$ pmos tap devices of four lanes' selectors"
    echo "Nselect${k}_n 0    tap$k 0    0    nmos_lvt l=20n nfin=4 m=32 \$ nmos tap devices of four lanes' selectors"
done)

* wire loads
Cw_vctrl vctrl 0 {2f*wire*cscale}
DECK
}

# chirp SLOW FAST HOLD: the clock's rising edge times, one a line, with the
# period held at SLOW through the settling time, stepped geometrically to
# FAST over the ramp, and held at FAST for HOLD after it. The last line ends
# the run, and the ramp's start and end and the run's end go to stderr.

chirp() {
    awk -v slow=$1 -v fast=$2 -v hold=$3 -v settle=$settle -v cycles=$ramp_cycles 'BEGIN {
        t = 100e-12
        while (t < settle) { printf "%.6e\n", t; t += slow }
        start = t
        for (i = 0; i < cycles; i++) { printf "%.6e\n", t; t += slow * (fast / slow) ^ (i / (cycles - 1)) }
        stop = t
        while (t < stop + hold) { printf "%.6e\n", t; t += fast }
        printf "%.6e\n", t
        printf "%.6e %.6e %.6e\n", start, stop, t > "/dev/stderr"
    }'
}

# pwl_clock RISE_FILE HIGH LOW: one PWL clock with 25 ps edges from the rise
# times; the last rise only closes the final period

pwl_clock() {
    awk -v high=$2 -v low=$3 '
        { rise[++n] = $1 }
        END {
            printf "pwl(0 %s", low
            for (i = 1; i < n; i++) {
                fall = (rise[i] + rise[i + 1]) / 2
                printf "\n+ %.6e %s %.6e %s %.6e %s %.6e %s", rise[i], low, rise[i] + 25e-12, high, fall, high, fall + 25e-12, low
            }
            printf ")"
        }' "$1"
}

# band_deck BAND FACTOR STEP writes bandN.sp, one vctrl ramp, and bandN.ramp
# with the ramp's start and end and the run's end

band_deck() {
    local band=$1 factor=$2 step=$3 slow fast hold=0 start stop end
    slow=$(awk -v s=${slow_spans[$band]} -v f=$factor -v c=$slow_scale 'BEGIN { printf "%.4e", 2.4 * s * f * c }')
    fast=$(awk -v s=${fast_spans[$band]} -v f=$factor -v c=$fast_scale 'BEGIN { printf "%.4e", 2.4 * s * f * c }')
    [ "$tables" = 0 ] || hold=$(awk -v w=$held_wait -v f=$fast 'BEGIN { printf "%.6e", w + 2 * f }')
    chirp $slow $fast $hold > "$dir/band$band.rise" 2> "$dir/band$band.ramp"
    read -r start stop end < "$dir/band$band.ramp"
    common band$band "band $band, vctrl ramp, clock period $slow to $fast" "$SIGNOFF_HEADER" $((band >> 1)) $((band & 1)) \
        "pwl(0 {$bottom*vdd} $start {$bottom*vdd} $stop {$top*vdd})" \
        "$(pwl_clock "$dir/band$band.rise" $vdd 0)" "$(pwl_clock "$dir/band$band.rise" 0 $vdd)"
    cat >> "$dir/band$band.sp" <<DECK

.control
set wr_singlescale
set wr_vecnames
tran $step $end 0 $step uic
wrdata band$band.txt v(line_in) v(line_out) v(vctrl)
rusage all
quit
.endc
.end
DECK
}

# held_deck NAME HEADER BAND VCTRL STOP writes NAME.sp: 3.2 GHz with vctrl
# from VCTRL, to STOP

held_deck() {
    local name=$1 header=$2 band=$3 vctrl=$4 stop=$5
    common $name "band $band at 3.2 GHz, vctrl held" "$header" $((band >> 1)) $((band & 1)) "$vctrl" \
        "pulse(0 {vdd} 100p 25p 25p {$lock_period/2-25p} $lock_period)" \
        "pulse({vdd} 0 100p 25p 25p {$lock_period/2-25p} $lock_period)"
}

# lock_deck BAND VCTRL writes lock.sp, judged from the end of the settling.
# With tables the run goes on with the two vctrl steps, the first 30 ps
# after a clock edge, so that the next line edge's middle falls about a
# quarter period after it.
lock_stop=$(awk -v s=$settle -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + (n + 1.5) * t }')
step_down=$(awk -v s=$lock_stop -v t=$lock_period 'BEGIN { n = int((s - 100e-12) / t) + 1; printf "%.6e", 100e-12 + n * t + 30e-12 }')
step_up=$(awk -v a=$step_down -v t=$lock_period -v n=$step_cycles 'BEGIN { printf "%.6e", a + n * t }')
step_stop=$(awk -v a=$step_up -v t=$lock_period -v n=$step_cycles 'BEGIN { printf "%.6e", a + (n + 0.5) * t }')

lock_deck() {
    local vctrl=$2 stop=$lock_stop
    if [ "$tables" = 1 ]; then
        vctrl=$(awk -v v=$2 -v d=$step_size -v s=$vdd -v a=$step_down -v b=$step_up 'BEGIN {
            low = v - d * s
            printf "pwl(0 %s %.6e %s %.6e %.6f %.6e %.6f %.6e %s)", v, a, v, a + 20e-12, low, b, low, b + 20e-12, v
        }')
        stop=$step_stop
    fi
    held_deck lock "$SIGNOFF_HEADER" $1 "$vctrl" $stop
    cat >> "$dir/lock.sp" <<DECK

.control
set wr_singlescale
set wr_vecnames
tran $held_step $stop 0 $held_step uic
let line_power = -v(vdd)*i(Vdd)
meas tran power_line_w avg line_power from=$settle to=$lock_stop
wrdata taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(line_in) v(line_out) v(line_ref) v(line_fb)
rusage all
quit
.endc
.end
DECK
}

# drift_deck TEMP BAND LOW HIGH writes driftTEMP.sp: vctrl at LOW, then
# stepped to HIGH; the spans at LOW are judged from the end of the settling
# to drift_first_end, and those at HIGH from drift_second to
# drift_second_end

drift_first_end=$(awk -v s=$settle -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + n * t }')
drift_step_at=$(awk -v s=$settle -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + (n + 0.5) * t }')
drift_second=$(awk -v a=$drift_step_at -v w=$drift_wait 'BEGIN { printf "%.6e", a + w }')
drift_second_end=$(awk -v s=$drift_second -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + n * t }')
drift_stop=$(awk -v s=$drift_second -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + (n + 1.5) * t }')

# The corner header sets the temperature on one .temp line, which the drift
# decks replace. A header that sets it any other way would leave both runs
# at the corner's own temperature, so it ends the bench. Comment lines may
# name the temperature, as signoff's title line does for a row held at one.
[ "$(grep -v '^\*' "$SIGNOFF_HEADER" | grep -ci 'temp')" = 1 ] && grep -q '^\.temp ' "$SIGNOFF_HEADER" ||
    { echo "line.sh: $SIGNOFF_HEADER does not set the temperature on exactly one .temp line" >&2; exit 1; }

drift_deck() {
    local temp=$1 band=$2 low=$3 high=$4
    sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "$dir/header_$temp.spice"
    held_deck drift$temp "$dir/header_$temp.spice" $band \
        "pwl(0 $low $drift_step_at $low $(awk -v a=$drift_step_at 'BEGIN { printf "%.6e", a + 20e-12 }') $high)" $drift_stop
    cat >> "$dir/drift$temp.sp" <<DECK

.control
set wr_singlescale
set wr_vecnames
tran $held_step $drift_stop 0 $held_step uic
wrdata drift$temp.txt v(line_in) v(line_out)
rusage all
quit
.endc
.end
DECK
}

# cpu NAME: the CPU seconds and time points of NAME.log into cpu.txt
cpu() {
    echo "$1 $(cat "$dir/$1.cpu") $(awk '/Transient timepoints/ { print $4 }' "$dir/$1.log")" >> "$dir/cpu.txt"
}

# ---------------------------------------------------------------------------
# Band sweeps
# ---------------------------------------------------------------------------
# The four sweeps run side by side, each in its own slot. A sweep that
# aborts with a time step too small is run again at 1 ps.

# ramp_table BAND LAG_PS [TO]: the band's spans up to the ramp's end or TO,
# status 3 on a long span
ramp_table() {
    local start stop end
    read -r start stop end < "$dir/band$1.ramp"
    "$kpmeas" ramp --waves "$dir/band$1.txt" --in line_in --out line_out --vctrl vctrl --vdd $vdd \
        --from $start --to ${3:-$stop} --band $1 --lag $2
}

# sweep BAND: the band's sweep into bandN.tsv, with a slower clock while a
# span passes 0.45 of its period
sweep() {
    local band=$1 factor=1 attempt status
    for attempt in 1 2 3; do
        band_deck $band $factor $sweep_step
        if ! ( cd "$dir" && simulate band$band band$band.txt ) 2> "$dir/band$band.fault"; then
            grep -q 'reported a fault' "$dir/band$band.fault" || { cat "$dir/band$band.fault" >&2; exit 1; }
            mv "$dir/band$band.log" "$dir/band$band.aborted.log"
            band_deck $band $factor 1p
            ( cd "$dir" && simulate band$band band$band.txt )
        fi
        cp "$dir/band$band.log" "$dir/band${band}_run$attempt.log"
        cp "$dir/band$band.cpu" "$dir/band${band}_run$attempt.cpu"
        cpu band${band}_run$attempt
        status=0
        ramp_table $band 0 > "$dir/band$band.tsv" 2> "$dir/band$band.err" || status=$?
        [ $status = 3 ] || break
        factor=$(awk -v f=$factor 'BEGIN { printf "%.4f", 1.3 * f }')
    done
    [ $status = 0 ] || { cat "$dir/band$band.err" >&2; echo "line.sh: band $band has no clean sweep" >&2; exit 1; }
}

: > "$dir/cpu.txt"
sweeps=()
for band in $bands; do
    sweep $band &
    sweeps+=($!)
done
for job in "${sweeps[@]}"; do
    wait $job || exit 1
done
cat /dev/null > "$dir/ramp.tsv"
for band in $bands; do
    if [ $band = $first_band ]; then cat "$dir/band$band.tsv"; else tail -n +2 "$dir/band$band.tsv"; fi >> "$dir/ramp.tsv"
done

# ---------------------------------------------------------------------------
# Lock run and lag of the ramps
# ---------------------------------------------------------------------------

measure "$dir/hold_ramp.txt" hold --table "$dir/ramp.tsv" --span $half_ps --mid $mid
lock_band=$(figure "$dir/hold_ramp.txt" hold_band)
lock_vctrl=$(figure "$dir/hold_ramp.txt" hold_vctrl_v)

# lock_run N: lock.sp at lock_vctrl, its span and detector error. The
# detector is judged on the run's last edges, so with tables, where the
# steps follow, it is not judged.
lock_run() {
    lock_deck $lock_band $lock_vctrl
    ( cd "$dir" && simulate lock taps.txt )
    cp "$dir/lock.log" "$dir/lock$1.log"
    cp "$dir/lock.cpu" "$dir/lock$1.cpu"
    cpu lock$1
    measure "$dir/lock_span.txt" span --waves "$dir/taps.txt" --in line_in --out line_out --vdd $vdd --from $settle \
        --to $lock_stop
    lock_span=$(figure "$dir/lock_span.txt" span_ps)
    [ "$tables" = 0 ] || return 0
    measure "$dir/lock_detector.txt" loop --waves "$dir/taps.txt" --ref line_ref --fb line_fb --start line_in \
        --period $lock_period --vdd $vdd --arm $settle --judged $judged
    error=$(figure "$dir/lock_detector.txt" mean_error_ps)
}

lock_run 1

read -r start stop end < "$dir/band$lock_band.ramp"
measure "$dir/lag.txt" lag --waves "$dir/band$lock_band.txt" --in line_in --out line_out --vctrl vctrl --vdd $vdd \
    --from $start --to $stop --held-vctrl $lock_vctrl --held-span $lock_span
lag=$(figure "$dir/lag.txt" lag_ps)

cat /dev/null > "$dir/span.tsv"
for band in $bands; do
    ramp_table $band $lag > "$dir/band${band}_lag.tsv" ||
        { echo "line.sh: band $band fails with the lag applied" >&2; exit 1; }
    if [ $band = $first_band ]; then cat "$dir/band${band}_lag.tsv"; else tail -n +2 "$dir/band${band}_lag.tsv"; fi
done >> "$dir/span.tsv"

# cost: the runs' CPU and time points
cost() {
    awk '{ cpu += $2; points += $3; printf "cpu: %s %s s, %s time points\n", $1, $2, $3 }
         END { printf "cpu: total %.1f s, %d time points\n", cpu, points }' "$dir/cpu.txt"
}

# ---------------------------------------------------------------------------
# Tables to vdd
# ---------------------------------------------------------------------------
# The ramp is read on into the hold, up to where the lagging vctrl reaches
# vdd, and rows within 1 mV of vdd are dropped so that the held row stays
# the only one at vdd and vctrl keeps rising.

if [ "$tables" = 1 ]; then
    cat /dev/null > "$dir/span.tsv"
    for band in $bands; do
        read -r start stop end < "$dir/band$band.ramp"
        to=$(awk -v r=$stop -v l=$lag 'BEGIN { printf "%.6e", r + l * 1e-12 }')
        ramp_table $band $lag $to > "$dir/band${band}_vdd.tsv" ||
            { echo "line.sh: band $band fails on its extended ramp" >&2; exit 1; }
        measure "$dir/band${band}_held.txt" span --waves "$dir/band$band.txt" --in line_in --out line_out --vdd $vdd \
            --from "$(awk -v r=$stop -v w=$held_wait 'BEGIN { printf "%.6e", r + w }')" --to $end
        held=$(figure "$dir/band${band}_held.txt" span_ps)
        awk -v band=$band -v first=$first_band -v vdd=$vdd -v held=$held '
            NR == 1 { if (band == first) print; next }
            $2 < vdd - 1e-3 { print }
            END { printf "%d\t%.6f\t%.6e\n", band, vdd, held * 1e-12 }' "$dir/band${band}_vdd.tsv"
    done >> "$dir/span.tsv"

    # Bias time constant, from the spans' approach after each step. An edge
    # takes the bias at its middle, as the model does. The steps' 20 ps
    # ramps are those of lock_deck.
    measure "$dir/bias_step.txt" bias --waves "$dir/taps.txt" --in line_in --out line_out --vdd $vdd \
        --period $lock_period --down $step_down --up $step_up --to $step_stop --ramp 20e-12

    echo "lock_band = $lock_band"
    echo "lock_vctrl_v = $lock_vctrl"
    echo "lock_span_ps = $lock_span"
    echo "ramp_lag_ps = $lag"
    cat "$dir/bias_step.txt"
    cost
    echo "run folder: $dir"
    echo "source: schematic, corner $SIGNOFF_CORNER, tables only"
    exit 0
fi

# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------

measure "$dir/bands.txt" bands --table "$dir/span.tsv" "${window[@]}"

if [ "$wire" != 1 ]; then
    awk '$2 == "=" { print }' "$dir/bands.txt"
    echo "lock_band = $lock_band"
    echo "ramp_lag_ps = $lag"
    echo "not run at wire = $wire: the second lock run, pump table, loop gain, lock tap figures and drift runs, because only the range rows read this bench at other wire loads"
    cost
    echo "run folder: $dir"
    echo "source: schematic, corner $SIGNOFF_CORNER, wire = $wire"
    exit 0
fi

# ---------------------------------------------------------------------------
# Lock at the corrected table
# ---------------------------------------------------------------------------
# The loop nulls the detector error, not the span error, so the run is
# repeated where the corrected table gives the held span less that error.
if awk -v e=$error 'BEGIN { exit !(e > 0.5 || e < -0.5) }'; then
    measure "$dir/hold_lock.txt" hold --table "$dir/span.tsv" --band $lock_band --span $lock_span --error "$error"
    lock_vctrl=$(figure "$dir/hold_lock.txt" hold_vctrl_v)
    lock_run 2
fi

grep -q '^power_line_w *=' "$dir/lock.log" || { echo "line.sh: power_line_w missing in lock.log" >&2; exit 1; }
measure "$dir/taps_figures.txt" taps --waves "$dir/taps.txt" --taps tap0,tap1,tap2,tap3,tap4,tap5,tap6,tap7 \
    --period $lock_period --vdd $vdd --from $settle

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

pump_dc_deck "$dir/pump.sp" 0.2 0.8
( cd "$dir" && simulate pump )
cpu pump
{
    printf 'setting\tvctrl_v\ti_up_a\ti_dn_a\n'
    for setting in 0 1 2 3; do
        paste "$dir/pump_up_s$setting.txt" "$dir/pump_dn_s$setting.txt" | awk -v s=$setting '
            NR == 1 { next }
            NF != 4 || $1 != $3 { print "line.sh: pump sweeps of setting " s " do not line up" > "/dev/stderr"; exit 1 }
            { printf "%d\t%s\t%s\t%s\n", s, $1, $2, $4 }'
    done
} > "$dir/pump.tsv"
measure "$dir/gain.txt" gain --table "$dir/span.tsv" --pump "$dir/pump.tsv" --cloop $cloop "${window[@]}" \
    --beta-low 0.05 --beta-high 0.5

# ---------------------------------------------------------------------------
# vctrl drift, 0 and 100 C
# ---------------------------------------------------------------------------

drift_low=$(awk -v v=$lock_vctrl -v d=$drift_offset -v s=$vdd 'BEGIN { printf "%.5f", v - d * s }')
drift_high=$(awk -v v=$lock_vctrl -v d=$drift_offset -v s=$vdd 'BEGIN { printf "%.5f", v + d * s }')
drift() {
    local temp=$1
    drift_deck $temp $lock_band $drift_low $drift_high
    ( cd "$dir" && simulate drift$temp drift$temp.txt )
    cpu drift$temp
    measure "$dir/drift${temp}_low.txt" span --waves "$dir/drift$temp.txt" --in line_in --out line_out --vdd $vdd \
        --from $settle --to $drift_first_end
    measure "$dir/drift${temp}_high.txt" span --waves "$dir/drift$temp.txt" --in line_in --out line_out --vdd $vdd \
        --from $drift_second --to $drift_second_end
    {
        printf 'vctrl_v\tspan_ps\n'
        printf '%s\t%s\n' $drift_low "$(figure "$dir/drift${temp}_low.txt" span_ps)"
        printf '%s\t%s\n' $drift_high "$(figure "$dir/drift${temp}_high.txt" span_ps)"
    } > "$dir/drift$temp.tsv"
}

drift 0 &
cold=$!
drift 100 &
hot=$!
wait $cold || exit 1
wait $hot || exit 1
measure "$dir/drift.txt" drift --cold "$dir/drift0.tsv" --hot "$dir/drift100.tsv" --span $half_ps \
    --gap "$(awk -v v=$vdd 'BEGIN { print 0.1 * v }')"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Only f_min_ghz, f_max_ghz and overlap_pct are judged. The others carry
# names that no row reads.

awk '$2 == "=" { print }' "$dir/bands.txt"
awk '$2 == "=" { print }' "$dir/gain.txt"
echo "lock_band = $lock_band"
echo "lock_vctrl_v = $lock_vctrl"
echo "lock_span_ps = $lock_span"
echo "lock_detector_error_ps = $error"
echo "ramp_lag_ps = $lag"
awk '$2 == "=" { print "lock_" $0 }' "$dir/taps_figures.txt"
grep '^power_line_w *=' "$dir/lock.log" | awk '{ print $1 " = " $3 }'
awk '$2 == "=" { print }' "$dir/drift.txt"
cost
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER"
