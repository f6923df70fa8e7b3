#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# line.sh              delay line spans, bands and taps at lock
# ---------------------------------------------------------------------------
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/simulate.sh"

root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# The line runs open with vctrl from a source, on the dll level's own line
# (dll_line), so stage 0 and every stage load are those of the macro. Each
# band is one transient: vctrl sits at the slow end while the bias settles
# from the uic start, then ramps up across the window, and every line input
# edge gives one span. The span depends on the clock period by several
# percent, so the clock is chirped with the ramp and keeps its
# period near 2.4 spans, close to the lock condition of two. A band whose
# span passes 0.45 of its period is run again with a slower clock.
#
# The replica lags the ramp, so a ramped span belongs to a slightly lower
# vctrl than the one at its edges. A run at 3.2 GHz with vctrl held, in the
# band nearest T/2 mid-window, measures that lag, and every band's table is
# shifted by it in proportion to its ramp rate before any figure is taken.
# The same run gives the taps at lock and the power. Lock means what the
# loop holds, line_fb and line_ref rising together, so the run is repeated
# up to twice at a corrected vctrl while they miss by more than 0.5 ps.

lock_period=312.5e-12
settle=2.5e-9
ramp_cycles=20
bottom=0.18
top=0.84
judged=3

# spans at the ends of the ramp at tt, seconds
slow_spans=(180e-12 235e-12 305e-12 375e-12)
fast_spans=(85e-12  112e-12 142e-12 170e-12)

# corner factors on the slow and the fast end
case ${SIGNOFF_PROCESS:-tt} in
    ss) slow_scale=1.3; fast_scale=1.5 ;;
    ff) slow_scale=0.8; fast_scale=0.8 ;;
    *)  slow_scale=1.0; fast_scale=1.0 ;;
esac

# band=N among the run's settings holds the lock run in band N, for the
# drift runs at 0 and 100 C
forced_band=${SIGNOFF_BAND:-}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# common NAME TITLE B1 B0 VCTRL CK_P CK_N writes the deck up to its control
# part

common() {
    local name=$1 title=$2 b1=$3 b0=$4 vctrl=$5 ck_p=$6 ck_n=$7
    cat > "$dir/$name.sp" <<DECK
* kinphase delay line, $title
.include $SIGNOFF_HEADER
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

# chirp SLOW FAST: the clock's rising edge times, one a line, with the
# period held at SLOW through the settling time and then stepped
# geometrically to FAST over the ramp; the last line is the ramp's end

chirp() {
    awk -v slow=$1 -v fast=$2 -v settle=$settle -v cycles=$ramp_cycles 'BEGIN {
        t = 100e-12
        while (t < settle) { printf "%.6e\n", t; t += slow }
        start = t
        for (i = 0; i < cycles; i++) { printf "%.6e\n", t; t += slow * (fast / slow) ^ (i / (cycles - 1)) }
        printf "%.6e\n", t
        printf "%.6e %.6e\n", start, t > "/dev/stderr"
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
# with the ramp's start and end

band_deck() {
    local band=$1 factor=$2 step=$3 slow fast start stop
    slow=$(awk -v s=${slow_spans[$band]} -v f=$factor -v c=$slow_scale 'BEGIN { printf "%.4e", 2.4 * s * f * c }')
    fast=$(awk -v s=${fast_spans[$band]} -v f=$factor -v c=$fast_scale 'BEGIN { printf "%.4e", 2.4 * s * f * c }')
    chirp $slow $fast > "$dir/band$band.rise" 2> "$dir/band$band.ramp"
    read -r start stop < "$dir/band$band.ramp"
    common band$band "band $band, vctrl ramp, clock period $slow to $fast" $((band >> 1)) $((band & 1)) \
        "pwl(0 {$bottom*vdd} $start {$bottom*vdd} $stop {$top*vdd})" \
        "$(pwl_clock "$dir/band$band.rise" $vdd 0)" "$(pwl_clock "$dir/band$band.rise" 0 $vdd)"
    cat >> "$dir/band$band.sp" <<DECK

.control
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step uic
wrdata band$band.txt v(line_in) v(line_out)
rusage all
quit
.endc
.end
DECK
}

# lock_deck BAND VCTRL writes lock.sp: 3.2 GHz at a fixed vctrl

lock_deck() {
    local band=$1 vctrl=$2 stop from
    stop=$(awk -v s=$settle -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + (n + 1.5) * t }')
    from=$(awk -v s=$settle 'BEGIN { printf "%.6e", s }')
    common lock "band $band at 3.2 GHz, vctrl $vctrl" $((band >> 1)) $((band & 1)) "$vctrl" \
        "pulse(0 {vdd} 100p 25p 25p {$lock_period/2-25p} $lock_period)" \
        "pulse({vdd} 0 100p 25p 25p {$lock_period/2-25p} $lock_period)"
    cat >> "$dir/lock.sp" <<DECK

.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 1p uic
meas tran supply avg i(Vdd) from=$from to=$stop
wrdata taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(line_in) v(line_out) v(line_ref) v(line_fb)
rusage all
quit
.endc
.end
DECK
}

# ---------------------------------------------------------------------------
# Edge handling
# ---------------------------------------------------------------------------
# spans BAND: rows "band vctrl span" from bandN.txt at the vctrl of each
# span's mid-time, or exit 2 when a span passes 0.45 of its clock period

spans() {
    local band=$1 start stop
    read -r start stop < "$dir/band$band.ramp"
    awk -v band=$band -v vdd=$vdd -v start=$start -v stop=$stop -v top=$top -v bottom=$bottom '
        function crossing(t0, v0, t1, v1) { return t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0) }
        NR == 1 { next }
        NR > 2 {
            if (last_in < vdd / 2 && $2 >= vdd / 2) rise_in[++ins] = crossing(last_t, last_in, $1, $2)
            if (last_out < vdd / 2 && $3 >= vdd / 2) rise_out[++outs] = crossing(last_t, last_out, $1, $3)
        }
        { last_t = $1; last_in = $2; last_out = $3 }
        END {
            j = 1
            for (i = 1; i < ins; i++) {
                while (j <= outs && rise_out[j] <= rise_in[i]) j++
                if (j > outs) break
                middle = (rise_in[i] + rise_out[j]) / 2
                if (middle < start) continue
                if (middle > stop) break
                span = rise_out[j] - rise_in[i]
                if (span > 0.45 * (rise_in[i + 1] - rise_in[i])) long = 1
                vctrl = vdd * (bottom + (top - bottom) * (middle - start) / (stop - start))
                printf "%d\t%.5f\t%.5e\n", band, vctrl, span
                rows++
            }
            if (rows < 10) { printf "line.sh: only %d spans in band %d\n", rows, band > "/dev/stderr"; exit 1 }
            if (long) exit 2
        }' "$dir/band$band.txt"
}

# ---------------------------------------------------------------------------
# Band sweeps
# ---------------------------------------------------------------------------
# One ngspice at a time, so that corners can run side by side. A sweep that
# aborts with a time step too small is run again at half the maximum step.

printf 'band\tvctrl_v\tspan_s\n' > "$dir/ramp.tsv"
: > "$dir/cpu.txt"
for band in 0 1 2 3; do
    factor=1
    for attempt in 1 2 3; do
        band_deck $band $factor 1p
        if ! ( cd "$dir" && simulate band$band band$band.txt ) 2> "$dir/band$band.fault"; then
            grep -q 'reported a fault' "$dir/band$band.fault" || { cat "$dir/band$band.fault" >&2; exit 1; }
            mv "$dir/band$band.log" "$dir/band$band.aborted.log"
            band_deck $band $factor 0.5p
            ( cd "$dir" && simulate band$band band$band.txt )
        fi
        echo "band${band}_run$attempt $(cat "$dir/band$band.cpu") $(awk '/Transient timepoints/ { print $4 }' "$dir/band$band.log")" >> "$dir/cpu.txt"
        status=0
        spans $band > "$dir/band$band.tsv" || status=$?
        [ $status = 2 ] || break
        factor=$(awk -v f=$factor 'BEGIN { printf "%.4f", 1.3 * f }')
    done
    [ $status = 0 ] || { echo "line.sh: band $band has no clean sweep" >&2; exit 1; }
    cat "$dir/band$band.tsv" >> "$dir/ramp.tsv"
done

# ---------------------------------------------------------------------------
# Lag of the ramps
# ---------------------------------------------------------------------------
# vctrl_at TABLE BAND SPAN: the vctrl of that span in the band's rows, and
# the local slope

vctrl_at() {
    awk -v band=$2 -v target=$3 '
        NR > 1 && $1 == band { n++; volt[n] = $2; span[n] = $3 }
        END {
            for (i = 1; i < n; i++)
                if ((span[i] - target) * (span[i + 1] - target) <= 0 && span[i] != span[i + 1]) {
                    slope = (span[i + 1] - span[i]) / (volt[i + 1] - volt[i])
                    printf "%.5f %.5e\n", volt[i] + (target - span[i]) / slope, slope
                    exit
                }
            exit 1
        }' "$1"
}

# rate BAND: the band's ramp rate, volts a second
rate() { awk -v b=$bottom -v t=$top -v v=$vdd '{ printf "%.6e", (t - b) * v / ($2 - $1) }' "$dir/band$1.ramp"; }

half=$(awk -v t=$lock_period 'BEGIN { print t / 2 }')
if [ -n "$forced_band" ]; then
    lock_band=$forced_band
else
    lock_band=$(awk -v half=$half -v middle=$(awk -v v=$vdd 'BEGIN { print v / 2 }') '
        NR > 1 {
            d = $2 - middle; if (d < 0) d = -d
            if (!($1 in best) || d < best[$1]) { best[$1] = d; mid[$1] = $3 }
        }
        END {
            for (band in mid) {
                distance = mid[band] - half; if (distance < 0) distance = -distance
                if (chosen == "" || distance < nearest) { nearest = distance; chosen = band }
            }
            print chosen
        }' "$dir/ramp.tsv")
fi
read -r lock_vctrl slope < <(vctrl_at "$dir/ramp.tsv" $lock_band $half) ||
    { echo "line.sh: band $lock_band never holds T/2" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Taps at lock, 3.2 GHz
# ---------------------------------------------------------------------------

# taps: tap k rises about k T/8 after tap 1's place, each found from half a
# spacing before it; the detector error is line_fb less line_ref
tap_figures() {
    awk -v vdd=$vdd -v period=$lock_period -v settle=$settle -v judged=$judged '
        function crossing(t0, v0, t1, v1) { return t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0) }
        function after(c, t,    i) {
            for (i = 1; i <= count[c]; i++) if (rises[c, i] > t) return rises[c, i]
            missing = 1; return 0
        }
        NR == 1 { next }
        NR > 2 {
            for (c = 2; c <= 13; c++)
                if (last[c] < vdd / 2 && $c >= vdd / 2) rises[c, ++count[c]] = crossing(last_t, last[c], $1, $c)
        }
        { last_t = $1; for (c = 2; c <= 13; c++) last[c] = $c }
        END {
            start = settle
            for (n = 1; n <= judged; n++) {
                edge = after(10, start); start = edge + period / 2
                span += (after(11, edge) - edge) / judged
                reference = after(12, edge + period / 4)
                detector += (after(13, reference - period / 4) - reference) / judged
                first = after(3, edge)
                for (k = 1; k <= 8; k++) time[k] = after(k % 8 + 2, first + (k - 1.5) * period / 8)
                time[9] = after(3, time[8] + period / 16)
                for (k = 1; k <= 8; k++) spacing[k % 8] += (time[k + 1] - time[k]) / judged
                delay += (first - edge) / judged
            }
            if (missing) { print "line.sh: a tap or line edge is missing in taps.txt" > "/dev/stderr"; exit 1 }
            printf "detector_error = %.4e\n", detector
            printf "lock_span = %.4e\n", span
            printf "lock_span_error = %.4e\n", span - period / 2
            worst = 0
            for (k = 1; k <= 8; k++) {
                tap = k % 8; next_tap = (k + 1) % 8
                printf "spacing_%d%d = %.4e\n", tap, next_tap, spacing[tap]
                error = spacing[tap] - period / 8; if (error < 0) error = -error
                if (error > worst) worst = error
            }
            printf "spacing_error_max = %.4e\n", worst
            printf "tap1_from_line_in = %.4e\n", delay
        }' "$dir/taps.txt"
}

# lock_run N: lock.sp at lock_vctrl, its tap figures and detector error
lock_run() {
    lock_deck $lock_band "$(awk -v v=$lock_vctrl 'BEGIN { printf "%.5f", v }')"
    ( cd "$dir" && simulate lock taps.txt )
    echo "lock$1 $(cat "$dir/lock.cpu") $(awk '/Transient timepoints/ { print $4 }' "$dir/lock.log")" >> "$dir/cpu.txt"
    tap_figures > "$dir/taps_figures.txt"
    error=$(awk '$1 == "detector_error" { print $3 }' "$dir/taps_figures.txt")
}

lock_run 1

# lag: the held span against the ramp's, as a vctrl offset of the lock band,
# then every band shifted by its own rate
shift=$(awk -v s=$(awk '$1 == "lock_span" { print $3 }' "$dir/taps_figures.txt") -v h=$half -v k=$slope \
    'BEGIN { printf "%.6e", (s - h) / k }')
lock_rate=$(rate $lock_band)
lag=$(awk -v d=$shift -v r=$lock_rate 'BEGIN { printf "%.4e", d / r }')
printf 'band\tvctrl_v\tspan_s\n' > "$dir/span.tsv"
for band in 0 1 2 3; do
    awk -v lag=$lag -v r=$(rate $band) -F '\t' '{ printf "%d\t%.5f\t%s\n", $1, $2 - lag * r, $3 }' "$dir/band$band.tsv"
done >> "$dir/span.tsv"

# ---------------------------------------------------------------------------
# Bands inside the lock window
# ---------------------------------------------------------------------------
# Spans at the lock thresholds (0.3 and 0.7 of vdd), read linearly between
# the two rows around each.

awk -v vdd=$vdd '
    function at(band, v,    i, a, b) {
        for (i = 1; i < count[band]; i++) {
            a = volt[band, i]; b = volt[band, i + 1]
            if ((a - v) * (b - v) <= 0 && a != b)
                return span[band, i] + (span[band, i + 1] - span[band, i]) * (v - a) / (b - a)
        }
        printf "line.sh: band %d does not reach %.3f V\n", band, v > "/dev/stderr"
        failed = 1
        return 1
    }
    NR > 1 { n = ++count[$1]; volt[$1, n] = $2; span[$1, n] = $3 }
    END {
        slowest = 0; fastest = 1
        for (band = 0; band <= 3; band++) {
            slow[band] = at(band, 0.3 * vdd)
            fast[band] = at(band, 0.7 * vdd)
            middle = at(band, 0.5 * vdd)
            if (failed) exit 1
            printf "span_b%d_lock_slow = %.4e\n", band, slow[band]
            printf "span_b%d_mid = %.4e\n", band, middle
            printf "span_b%d_lock_fast = %.4e\n", band, fast[band]
            printf "gain_b%d_lock_slow = %.4e\n", band, (slow[band] - at(band, 0.35 * vdd)) / (0.05 * vdd)
            printf "gain_b%d_mid = %.4e\n", band, (at(band, 0.4 * vdd) - at(band, 0.6 * vdd)) / (0.2 * vdd)
            printf "gain_b%d_lock_fast = %.4e\n", band, (at(band, 0.65 * vdd) - fast[band]) / (0.05 * vdd)
            printf "tuning_b%d = %.4f\n", band, slow[band] / fast[band]
            printf "f_low_b%d_ghz = %.4f\n", band, 1e-9 / (2 * slow[band])
            printf "f_high_b%d_ghz = %.4f\n", band, 1e-9 / (2 * fast[band])
            if (slow[band] > slowest) slowest = slow[band]
            if (fast[band] < fastest) fastest = fast[band]
        }
        printf "f_min_ghz = %.4f\n", 1e-9 / (2 * slowest)
        printf "f_max_ghz = %.4f\n", 1e-9 / (2 * fastest)
        least = 1e9
        for (band = 0; band < 3; band++) {
            lo1 = 1 / (2 * slow[band]);     hi1 = 1 / (2 * fast[band])
            lo2 = 1 / (2 * slow[band + 1]); hi2 = 1 / (2 * fast[band + 1])
            overlap = (hi1 < hi2 ? hi1 : hi2) - (lo1 > lo2 ? lo1 : lo2)
            narrow = (hi1 - lo1 < hi2 - lo2) ? hi1 - lo1 : hi2 - lo2
            share = 100 * overlap / narrow
            printf "overlap_b%d_b%d_pct = %.2f\n", band, band + 1, share
            if (share < least) least = share
        }
        printf "overlap_pct = %.2f\n", least
    }' "$dir/span.tsv" > "$dir/figures.txt"

# The loop nulls the detector error, not the span error, so vctrl is
# corrected by the detector error, first with the ramp's slope and then with
# the slope between the two held runs, until it is under 0.5 ps.
for attempt in 2 3; do
    awk -v e=$error 'BEGIN { exit !(e > 0.5e-12 || e < -0.5e-12) }' || break
    previous_vctrl=$lock_vctrl
    lock_vctrl=$(awk -v v=$lock_vctrl -v e=$error -v s=$slope 'BEGIN { printf "%.5f", v - e / s }')
    previous_error=$error
    lock_run $attempt
    slope=$(awk -v v0=$previous_vctrl -v v1=$lock_vctrl -v e0=$previous_error -v e1=$error \
        'BEGIN { printf "%.5e", (v1 == v0 || e1 == e0) ? 0 : (e1 - e0) / (v1 - v0) }')
    awk -v s=$slope 'BEGIN { exit !(s < 0) }' || break
done

supply=$(awk '$1 == "supply" && $2 == "=" { print $3 }' "$dir/lock.log")
[ -n "$supply" ] || { echo "line.sh: supply measure missing in lock.log" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

cat "$dir/figures.txt"
echo "lock_band = $lock_band"
echo "lock_vctrl = $lock_vctrl"
echo "ramp_lag_s = $lag"
cat "$dir/taps_figures.txt"
awk -v i=$supply -v v=$vdd 'BEGIN { printf "power_line_mw = %.4f\n", -i * v * 1e3 }'
awk '{ cpu += $2; points += $3; printf "cpu_%s_s = %s\n", $1, $2; printf "time_points_%s = %s\n", $1, $3 }
     END { printf "cpu_total_s = %.1f\n", cpu; printf "time_points_total = %d\n", points }' "$dir/cpu.txt"
echo "run folder: $dir"
echo "source: schematic, corner $SIGNOFF_CORNER"
