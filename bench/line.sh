#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# line.sh              delay line span, gain, taps and power
# ---------------------------------------------------------------------------
set -euo pipefail

dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
# The line runs open, with vctrl held by a source. Each band is swept over
# the control window from 0.8 down to 0.2 of vdd. Every point is clocked
# with a period of 2.4 spans of the point before it (a probe run first sets
# the period of the fast end), because a span beyond T/2 makes the stage
# edges overlap and is never a lock condition, while one clock for all
# bands would make the slow bands' runs long. The bias needs about 3 ns from
# the uic start, and three cycles after it are judged. Band 3 also runs at
# vctrl = 0, which shows that the floor current keeps the slowest line
# toggling. A last run at 3.2 GHz holds the span near T/2 in the band that
# holds it mid-window and gives the tap spacings and the power.

fractions="probe 0.8 0.7 0.6 0.5 0.4 0.3 0.2"
probe_period=800e-12
stretch=2.4
lock_period=312.5e-12
settle=3.2e-9
judged=3

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# deck NAME PERIOD B1 B0 "FRACTION ..." writes NAME.sp for one band

deck() {
    local name=$1 period=$2 b1=$3 b0=$4 points=$5
    local half
    half=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

    cat > "$dir/$name.sp" <<DECK
* kinphase delay line, band b1 b0 = $b1 $b0, clock period $period
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies: line (input buffer, stages, dummy, replica) and tap buffers
Vline  vdd_line 0 {vdd}
Vtap   vdd_tap  0 {vdd}

* input clock through the source resistance, 25 ps edges
Vck_p  ck_p_src 0 pulse(0 {vdd} 100p 25p 25p {$period/2-25p} $period)
Vck_n  ck_n_src 0 pulse({vdd} 0 100p 25p 25p {$period/2-25p} $period)
Rck_p  ck_p_src ck_p {50*rscale}
Rck_n  ck_n_src ck_n {50*rscale}

* static controls from the pump and the logic
Vctrl  vctrl 0 {0.5*vdd}
Ven    en    0 {vdd}
Vb0    b0    0 {$b0*vdd}
Vb1    b1    0 {$b1*vdd}

* line
Xinbuf   ck_p ck_n in_p in_n vdd_line 0 dll_inbuf
Xreplica vctrl vbn vbp en vdd_line 0 dll_replica
Xstage1  in_p    in_n    line1_p line1_n vbn vbp b0 b1 vdd_line 0 dll_stage
Xstage2  line1_p line1_n line2_p line2_n vbn vbp b0 b1 vdd_line 0 dll_stage
Xstage3  line2_p line2_n line3_p line3_n vbn vbp b0 b1 vdd_line 0 dll_stage
Xstage4  line3_p line3_n line4_p line4_n vbn vbp b0 b1 vdd_line 0 dll_stage
Xdummy   line4_p line4_n dummy_p dummy_n vbn vbp b0 b1 vdd_line 0 dll_stage

* tap buffers and trunks
Xtap1  line1_p tap1 vdd_tap 0 dll_tapbuf
Xtap2  line2_p tap2 vdd_tap 0 dll_tapbuf
Xtap3  line3_p tap3 vdd_tap 0 dll_tapbuf
Xtap4  line4_p tap4 vdd_tap 0 dll_tapbuf
Xtap5  line1_n tap5 vdd_tap 0 dll_tapbuf
Xtap6  line2_n tap6 vdd_tap 0 dll_tapbuf
Xtap7  line3_n tap7 vdd_tap 0 dll_tapbuf
Xtap0  line4_n tap0 vdd_tap 0 dll_tapbuf
$(for k in 0 1 2 3 4 5 6 7; do
    echo "Ctrunk$k tap$k 0 {24.6f*wire*cscale}"
    echo "Csel$k   tap$k 0 {32*0.15f*cscale}"
done)

* loads of the dll level: clock, detector and sampler inputs, wires
Cclk_p   in_p    0 {3f*cscale}
Cclk_n   in_n    0 {3f*cscale}
Cdet_p   line4_p 0 {1f*cscale}
Cdet_n   line4_n 0 {1f*cscale}
$(k=0; for net in in_p in_n line1_p line1_n line2_p line2_n line3_p line3_n line4_p line4_n dummy_p dummy_n; do
    echo "Cw$k $net 0 {0.5f*wire*cscale}"
    k=$((k + 1))
done)
Cw_vctrl vctrl 0 {2f*wire*cscale}
Cw_vbn   vbn   0 {2f*wire*cscale}
Cw_vbp   vbp   0 {2f*wire*cscale}

.control
set noaskquit
let period = $period
$(for fraction in $points; do
    tag=$fraction
    [ "$fraction" = probe ] && { fraction=$(echo $points | awk '{ print $2 }'); tag=probe; }
    echo "alter Vctrl dc = $(awk -v f=$fraction -v v=$vdd 'BEGIN { print f * v }')"
    echo "let width = period / 2 - 25p"
    echo "alter @Vck_p[pulse] = [ 0 $vdd 100p 25p 25p \$&width \$&period ]"
    echo "alter @Vck_n[pulse] = [ $vdd 0 100p 25p 25p \$&width \$&period ]"
    echo "let t_stop = $settle + $((judged + 1)).5 * period"
    echo "tran 1p \$&t_stop uic"
    echo "let span = 0"
    for n in $(seq 1 $judged); do
        echo "let rin$n = -1"
        echo "let rout$n = -1"
        echo "let fin$n = -1"
        echo "let fout$n = -1"
        echo "meas tran rin$n when v(in_p)=$half rise=$n td=$settle"
        echo "meas tran fin$n when v(in_p)=$half fall=$n td=$settle"
        echo "meas tran rout$n when v(line4_p)=$half rise=1 td=\$&rin$n"
        echo "meas tran fout$n when v(line4_p)=$half fall=1 td=\$&fin$n"
        echo "echo \"EDGE $tag $n \$&rin$n \$&rout$n \$&fin$n \$&fout$n \$&period\""
        echo "let span = span + (rout$n - rin$n) / $judged"
    done
    # the next point is slower, so its clock follows this span
    echo "if span < 10p"
    echo "  let span = 400p"
    echo "end"
    echo "let period = $stretch * span"
done)
quit
.endc
.end
DECK
}

# lock_deck B1 B0 FRACTION writes lock.sp: 3.2 GHz, taps and supplies

lock_deck() {
    local b1=$1 b0=$2 fraction=$3
    local half low high t_to
    half=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
    low=$(awk -v v=$vdd 'BEGIN { print 0.2 * v }')
    high=$(awk -v v=$vdd 'BEGIN { print 0.8 * v }')
    t_to=$(awk -v s=$settle -v t=$lock_period -v n=$judged 'BEGIN { printf "%.6e", s + n * t }')
    deck lock $lock_period $b1 $b0 "$fraction"
    sed -i '/^\.endc$/,$d' "$dir/lock.sp"

    # tap k is looked for from half a spacing before k T/8 plus the buffer
    # delay; measure names must differ from node names, or v(tap0) reads them
    {
        echo "let buffer = -1"
        echo "meas tran buffer when v(tap4)=$half rise=1 td=\$&rout1"
        echo "let buffer = buffer - rout1"
        for k in 0 1 2 3 4 5 6 7; do
            echo "let from$k = rin1 + buffer + $(awk -v k=$k -v t=$lock_period 'BEGIN { printf "%.6e", (k - 0.5) * t / 8 }')"
            echo "let cross$k = -1"
            echo "let edge$k = -1"
            echo "meas tran cross$k when v(tap$k)=$half rise=1 td=\$&from$k"
            echo "let before$k = cross$k - $(awk -v t=$lock_period 'BEGIN { printf "%.6e", t / 8 }')"
            echo "meas tran edge$k trig v(tap$k) val=$low rise=1 td=\$&before$k targ v(tap$k) val=$high rise=1 td=\$&before$k"
            echo "echo \"TAP $k \$&cross$k \$&edge$k\""
        done
        echo "let line_i = 0"
        echo "let tap_i = 0"
        echo "meas tran line_i avg i(Vline) from=$settle to=$t_to"
        echo "meas tran tap_i avg i(Vtap) from=$settle to=$t_to"
        echo "echo \"SUPPLY \$&line_i \$&tap_i\""
        echo ".endc"
        echo ".end"
    } >> "$dir/lock.sp"
}

# run NAME: ngspice on NAME.sp, log checked for errors
run() {
    local name=$1
    (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || true
    if grep -qi 'error\|abort\|too small' "$dir/$name.log"; then
        echo "line.sh: ngspice failed on $name, see $dir/$name.log" >&2
        return 1
    fi
}

# ---------------------------------------------------------------------------
# Band sweeps
# ---------------------------------------------------------------------------
# Two ngspice processes at a time.

for band in 0 1 2; do
    deck band$band $probe_period $((band >> 1)) $((band & 1)) "$fractions"
done
deck band3 $probe_period 1 1 "$fractions 0.0"
run band0 & first=$!
run band1 & second=$!
wait $first
wait $second
run band2 & first=$!
run band3 & second=$!
wait $first
wait $second
for band in 0 1 2 3; do
    grep -q '^EDGE' "$dir/band$band.log" || { echo "line.sh: no edges in band$band.log" >&2; exit 1; }
done

# ---------------------------------------------------------------------------
# Spans, gains and coverage
# ---------------------------------------------------------------------------

for band in 0 1 2 3; do
    grep '^EDGE' "$dir/band$band.log" | grep -v '^EDGE probe' | sed "s/^EDGE/$band/"
done > "$dir/edges.txt"

awk -v vdd=$vdd -v judged=$judged '
    {
        band = $1; fraction = $2
        if ($4 < 0 || $5 < 0 || $6 < 0 || $7 < 0) {
            printf "line.sh: measure missing, band %d at %s vdd\n", band, fraction > "/dev/stderr"
            failed = 1
        }
        rise[band, fraction] += ($5 - $4) / judged
        fall[band, fraction] += ($7 - $6) / judged
        seen[band, fraction] = 1
        if ($5 - $4 > $8 / 2) {
            printf "line.sh: span beyond half the clock period, band %d at %s vdd\n", band, fraction > "/dev/stderr"
            failed = 1
        }
    }
    END {
        if (failed) exit 1
        count = split("0.2 0.3 0.4 0.5 0.6 0.7 0.8", fractions, " ")
        slowest = 0; fastest = 1
        for (band = 0; band <= 3; band++) {
            low[band] = 1; high[band] = 0
            for (i = 1; i <= count; i++) {
                f = fractions[i]
                if (!((band, f) in seen)) { printf "line.sh: no point, band %d at %s vdd\n", band, f > "/dev/stderr"; exit 1 }
                span = rise[band, f]
                tag = sprintf("b%d_v%03d", band, f * 100)
                printf "span_%s = %.4e\n", tag, span
                printf "span_fall_%s = %.4e\n", tag, fall[band, f]
                if (span > high[band]) high[band] = span
                if (span < low[band]) low[band] = span
            }
            volts = 0.1 * vdd
            printf "gain_b%d_slow = %.4e\n", band, (rise[band, "0.2"] - rise[band, "0.3"]) / volts
            printf "gain_b%d_mid = %.4e\n", band, (rise[band, "0.4"] - rise[band, "0.6"]) / (2 * volts)
            printf "gain_b%d_fast = %.4e\n", band, (rise[band, "0.7"] - rise[band, "0.8"]) / volts
            printf "tuning_b%d = %.4f\n", band, high[band] / low[band]
            if (high[band] > slowest) slowest = high[band]
            if (low[band] < fastest) fastest = low[band]
        }
        if (!((3, "0.0") in seen)) { print "line.sh: no point at vctrl = 0" > "/dev/stderr"; exit 1 }
        printf "span_b3_v000 = %.4e\n", rise[3, "0.0"]
        printf "f_min_ghz = %.4f\n", 1e-9 / (2 * slowest)
        printf "f_max_ghz = %.4f\n", 1e-9 / (2 * fastest)
        least = 1e9
        for (band = 0; band < 3; band++) {
            lo1 = 1 / (2 * high[band]);     hi1 = 1 / (2 * low[band])
            lo2 = 1 / (2 * high[band + 1]); hi2 = 1 / (2 * low[band + 1])
            overlap = (hi1 < hi2 ? hi1 : hi2) - (lo1 > lo2 ? lo1 : lo2)
            narrow = (hi1 - lo1 < hi2 - lo2) ? hi1 - lo1 : hi2 - lo2
            share = 100 * overlap / narrow
            printf "overlap_b%d_b%d_pct = %.2f\n", band, band + 1, share
            if (share < least) least = share
        }
        printf "overlap_pct = %.2f\n", least
    }' "$dir/edges.txt" > "$dir/figures.txt"
cat "$dir/figures.txt"

# ---------------------------------------------------------------------------
# Taps and power at 3.2 GHz
# ---------------------------------------------------------------------------
# The band whose mid-window span is nearest T/2, at the vctrl that the
# sweep puts at T/2 (linear between the two points around it).

read -r lock_band lock_fraction < <(awk -v half=$(awk -v t=$lock_period 'BEGIN { print t / 2 }') '
    /^span_b[0-3]_v/ {
        split($1, part, "_"); band = substr(part[2], 2); fraction = substr(part[3], 2) / 100
        span[band, fraction] = $3
    }
    END {
        best = 1e9
        for (band = 0; band <= 3; band++) {
            distance = span[band, 0.5] - half; if (distance < 0) distance = -distance
            if (distance < best) { best = distance; chosen = band }
        }
        fraction = 0.5
        for (f = 0.2; f < 0.75; f += 0.1) {
            a = sprintf("%.1f", f); b = sprintf("%.1f", f + 0.1)
            s1 = span[chosen, a + 0]; s2 = span[chosen, b + 0]
            if ((s1 - half) * (s2 - half) <= 0 && s1 != s2) fraction = a + 0.1 * (s1 - half) / (s1 - s2)
        }
        printf "%d %.4f\n", chosen, fraction
    }' "$dir/figures.txt")

lock_deck $((lock_band >> 1)) $((lock_band & 1)) "$lock_fraction"
run lock

awk -v vdd=$vdd -v band=$lock_band -v fraction=$lock_fraction -v period=$lock_period '
    $1 == "EDGE" && $3 == 1 { span = $5 - $4; if ($4 < 0 || $5 < 0) missing = 1 }
    $1 == "TAP" { tap[$2] = $3; edge[$2] = $4; if ($3 < 0 || $4 < 0) missing = 1 }
    $1 == "SUPPLY" { line_i = -$2; tap_i = -$3 }
    END {
        if (missing || line_i <= 0) { print "line.sh: tap or supply measure missing in lock.log" > "/dev/stderr"; exit 1 }
        printf "lock_band = %d\n", band
        printf "lock_vctrl = %.4f\n", fraction * vdd
        printf "lock_span = %.4e\n", span
        worst = 0; slowest = 0
        for (k = 0; k < 8; k++) {
            next_tap = (k + 1) % 8
            spacing = tap[next_tap] - tap[k] + (next_tap == 0 ? period : 0)
            printf "spacing_%d%d = %.4e\n", k, next_tap, spacing
            error = spacing - period / 8
            if (error < 0) error = -error
            if (error > worst) worst = error
            if (edge[k] > slowest) slowest = edge[k]
        }
        printf "spacing_error_max = %.4e\n", worst
        printf "tap_edge_max = %.4e\n", slowest
        printf "power_line_mw = %.4f\n", 1e3 * line_i * vdd
        printf "power_taps_mw = %.4f\n", 1e3 * tap_i * vdd
    }' "$dir/lock.log"
