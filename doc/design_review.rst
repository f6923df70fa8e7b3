==============================================
kinphase design review findings
==============================================

1. Findings
===========

The plan was reviewed twice before design work, by reading and arithmetic.
The first review produced findings 1 to 10 and the second produced findings
11 to 15. The first closed loop was then read as netlists and waveforms
(findings 16 to 22), and the plan revised after it was read once more by
reading and arithmetic (findings 23 to 27). Finding 28 came from the first
loop run with the DLL controller in it. The landed lane and corner work was
then read as netlists, benches and CI's waveforms, and the lane controller
run against cases of its own in Icarus (findings 29 to 34); the revised plan
was read once more by reading and arithmetic (findings 35 to 39), and
finding 40 came from reading the source paper's operation example against
the lane's frame. Finding 41 came from the first framed run of the lane.
The landed design was then read again as netlists and CI's results, with
the flow run once more alone on the machine (findings 44 to 47), and the
revised plan was read by reading and arithmetic (findings 48 to 55).
Each row names the failing case, its severity, the fix taken (or the reason
for none) and the test or run that covers it. "Planned" marks a covering run
whose part is not built yet; such parts stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff at 2.5 GHz in band 3: ideal band capacitors shrink with the fast
       transistors, so the longest span falls short of 200 ps; ss at
       4.0 GHz misses 125 ps in band 0.
     - high
     - Range budgeted with both spreads: about 90 to 300 ps at typical,
       every band at least 1.5:1.
     - range_low, range_high and band_overlap from the line bench at tt, ss
       and ff. The crossing runs (make crossings, doc/crossings.rst) give
       1.69 to 7.51 GHz at ff with passives 1.2 and 1.27 to 4.76 GHz at ss
       with passives 0.8, with band overlap of at least 43 %.
   * - 2
     - A free-running detector started between the line edge and in_n
       pairs in_n with the following line edge and drives vctrl to
       minimum delay.
     - high
     - Detector held idle through preset and armed by a flop clocked on
       in_n, so that its first edge is line_out.
     - The loop bench starts through the arming flop (start_error_ps,
       lock_error_ps). ``make start-flip`` repeats the start with ck_p and
       ck_n swapped, so that in_n's edge comes first. Its recorded result
       (``bench/run.sh loop tt flip=1``, schematic): start error 33.2 ps,
       largest error in the judged cycles 4.4 ps, static error 3.6 ps,
       against 33.2, 4.2 and 3.5 ps for the normal start. The logic bench's
       cases cold_start_arm_before_ref and cold_start_arm_after_ref start
       the model in both arming phases.
   * - 3
     - At 3.6 GHz band 0 settles 65 mV past the window's slow end, where
       pump match and beta are not held.
     - high
     - dll_window compares vctrl with 0.2 and 0.8 of vdd. Band search and
       lock acceptance read it.
     - Logic bench case lock_past_slow_threshold. The model sweep counts a
       lock outside the lock window as a failure (lock_failures).
   * - 4
     - ss at 4.0 GHz: flops clocked by raw in_p have no setup margin on
       taps 3 and 7.
     - high
     - Sampler clocked through a replica tap buffer with the trunk load,
       deciding on taps 2 and 6.
     - harmonic (bench/harmonic.sh) at 4.0 GHz at tt, ss and ff, through
       the real tap buffers and trunk with 85 ps stage-like edges: misread 0
       over 9 readings at T/2 and 9 at 3T/2 at each corner, setup margin
       71 / 77 / 66 ps and hold margin 51 / 46 / 55 ps (hand runs of
       bench/run.sh harmonic).
   * - 5
     - ss at 3.2 GHz: unequal loads on in_p and in_n and on line_out and its
       complement, and an unloaded stage 4, put the wrap spacing near 6 ps.
     - high
     - Dummy stage after stage 4. Since finding 16 every stage output,
       both sides, carries the next stage, a tap-slot buffer, a
       detector-slot buffer and the sampler's input devices, real or
       copied.
     - static_phase_error at every corner from the loop bench, and line_mc
       (tap_spacing). Planned: rotator_inl.
   * - 6
     - ss, band 0: beta falls to about 0.02, so 150 cycles leave settling in
       the judged window.
     - medium
     - Pump current set per band by two bits, beta held between 0.05 and
       0.5, lock run judged after 5/beta_min cycles.
     - The loop bench prints the measured per-cycle beta, and the line
       bench prints beta for every band and pump setting from its span
       table and the pump's currents.
   * - 7
     - Steps of two codes: with one load a frame the 0 to 90 degree
       interval stays 1.5 codes long for seven cycles.
     - medium
     - Transitional and final codes loaded in cycles 4 and 5 of the frame.
     - lane_codereg holds both loads. Logic bench cases phase_step_0, 1
       and 2 and the two tracking cases check every interval, and the
       model bench prints dj_pp_ps (dj_tracking).
   * - 8
     - One extra inverter on sbar puts both outputs of a pair at 51.3 to
       51.9 %, which trim cannot move.
     - medium
     - s and sbar paths and the multiplexer's rise and fall matched by
       construction.
     - The loop bench prints each pair's duty sum. duty_low and duty_high
       from lane_mc at tt, ss and ff (8 seeds, both pairs trimmed from the
       comparators' decisions): pair 0/2 sums 100.13 / 100.18 / 100.15 %
       with sigma 0.19 / 0.35 / 0.14 %, pair 1/3 sums 99.97 / 99.94 / 99.98 %
       with sigma 0.21 / 0.37 / 0.14 % (hand runs of bench/run.sh
       lane_mc).
   * - 9
     - The plan's CPU budget does not close in 30 minutes on 8 cores.
     - medium
     - The cost per transistor and time point is measured on the loop
       bench and every budget follows from it.
     - The loop bench prints its time points and CPU time. See section 2.
   * - 10
     - Power table with the DLL core at 0.35 mW where about 1 mW is needed.
     - low
     - Table redistributed.
     - power at typical from the loop bench.
   * - 11
     - Mismatch differs from chip to chip, but no lane block senses duty
       cycle and the lane controller sees only out_0 divided by eight. A
       chip at 3.2 GHz with out_0 at 53 % and out_2 at 47 % cannot be
       trimmed, while a bench that trims from simulated edges passes.
     - high
     - A transistor duty comparator for each output pair (filtered out_k
       against out_(k+2)) feeds the lane controller, and lane_mc trims only
       from the comparator's decisions.
     - lane_duty is built and the lane level carries one for each pair,
       clocked on frame2. lane_mc trims each seed from the comparators'
       decisions alone, by the lane controller's rule. With a trim of one
       code, duty_low missed at ss (47.93 % over 8 seeds, CI's fresh clone
       of 4096b3d), because both codes of a dither count and one code is
       0.8 % of the period. The trim now moves in half codes, through a
       half-code delay on every interpolator loaded as code bit 7 (design
       note "Duty trim in half codes"): duty 48.86 to 51.07 % at tt,
       48.45 to 51.18 % at ss and 49.00 to 51.05 % at ff, mean minus and
       plus three sigma over 8 seeds (CI's fresh clone of e2c3d2c,
       schematic), and 49.07 to 51.05 % at ss over 200 seeds, every seed
       run (make lane-mc200 at 55a1c36).
   * - 12
     - ff at 2.5 GHz in band 0: vctrl moves about 105 mV a cycle, a line
       that stops at the slow rail drops an edge, the detector pairs each
       in_n with the following line edge and vctrl sticks at the fast rail
       while the search only watches the slow end.
     - high
     - dll_replica carries a floor current, so the line keeps toggling with
       vctrl at 0 V. The controller presets and re-arms at every band step
       and restarts when vctrl reads past the fast end for a whole window.
     - The floor current is in dll_replica (band 3 span with vctrl at 0 V
       from the line bench). The DLL controller's rules are checked by its
       directed testbench, and the logic bench's case ff_2g5_from_band0
       starts the model at ff and 2.5 GHz in band 0.
   * - 13
     - The divided lane clock q[2] rises as the count goes from 3 to 4, so
       the controller's outputs change while shifters 0 and 1 load in
       cycle 4. A step from code 63 to 64 changes all seven bits.
     - high
     - The lane logic's active edge is the count's 7 to 0 change (falling
       q[2]). clk_div8 settles its count within a quarter period at
       4.0 GHz (44.7 ps at ss against 62 ps).
     - The rotator bench's framed runs (bench/rotator_frame.sh) at every
       corner: the whole lane from bench taps through the tap buffers, the
       lane controller through d_cosim clocked on falling q[2] with its
       outputs 150 ps after the clock, one update of two codes at 3.2 GHz
       (up) and 4.0 GHz (down). Code bus margin to the first load 868 to
       1,134 ps at ss, frame count setup to out1's rise 25.5 ps at 4.0 GHz
       and 41.1 ps at 3.2 GHz, hold after out0's rise 26.9 ps (hand runs at
       30d39c9, ss). The first framed runs found that a lane in framed mode
       never starts from power-up (finding 41).
   * - 14
     - An input whose locked vctrl sits at the window's slow threshold
       gives mixed readings in every window, so the search never steps up,
       and lock is refused or dropped as temperature drifts.
     - medium
     - Step up when any reading of a settled window is past the slow end.
       Accept lock in a narrower window than the loss window, with a gap
       that covers temperature drift, and count coverage inside the
       narrower one.
     - Logic bench case lock_past_slow_threshold, and the line bench's
       coverage counted inside the lock window (0.3 to 0.7 of vdd).
   * - 15
     - A code load must pass register, decoder, selector and interpolator
       in half a period (125 ps at 4.0 GHz), and in framed mode shifter 0
       samples the count a quarter period after out_0. The rotator bench at
       3.2 GHz loading every cycle shows neither.
     - medium
     - extra_edges runs at 3.2 and 4.0 GHz at every corner and reports the
       worse, with framed transitional and final loads, and both paths get
       a budget.
     - rotator bench at every corner: sweep of all 128 codes loading every
       cycle, extra_edges 0 at tt, ss and ff; framed runs as in finding 13.
       At ss the 4.0 GHz step down across a tap loses five edges
       (extra_edges 7), because the load leaves register, decoder and
       selector about 27 ps before the new tap rises (design note "Framed
       step down across a tap loses edges at 4.0 GHz and ss"), so
       rotator_glitch stays pending at ss. The 3.2 GHz step up reads
       extra_edges 0 and interval errors up to 1.38 ps, the half-code
       rounding of the transitional load.
   * - 16
     - ss at 3.2 GHz, closed loop: the line settles 5.3 ps early (6.30 ps in
       the sign-off figure), the open line shows 4.7 ps (tt) and 10.2 ps (ss)
       of systematic tap spacing error, and lane outputs alternate 72.9 and
       83.4 ps at tt. Stage 1 is driven by the input buffer's sharp edge, the
       detector compares that edge with the starved line_out through slope-
       dependent buffers, and only line_out carries detector and sampler
       loads.
     - high
     - Stage 0, a starved stage ahead of stage 1, gives the line input and
       the detector reference (its complement). The detector compares two
       starved edges through identical buffers, and every stage output
       carries the same load.
     - Loop bench (bench/run.sh loop CORNER, schematic, 3.2 GHz): static
       error 0.68 ps tt, 1.93 ps ss, 0.20 ps ff, and lane spacings within
       0.65, 1.21 and 0.66 ps of a quarter period. Line bench at lock without
       mismatch: worst tap spacing error 2.44, 1.85 and 3.48 ps, still over
       the 0.5 ps of finding 24.
   * - 17
     - A loop settling with beta = 0.3 towards a 2 ps offset reads 0.24, and
       the ss loop, settling at -5.3 ps, reads 0.036 against 0.11 about its
       settled error.
     - medium
     - kpmeas loop measures beta about the mean error of the judged window,
       with unit tests at offsets of both signs.
     - kpmeas unit tests with offsets of both signs. The loop bench's lock
       run reads a median beta of 0.165 tt, 0.118 ss and 0.29 ff.
   * - 18
     - ss, pump settings 1 to 3: up/dn mismatch of 5.6 to 8.2 % against 5 %,
       and 2.4 ps of pulse offset at setting 0.
     - medium
     - Pump repaired at its cause (see the pump notes); the pump bench prints
       the worst match over the lock and control windows at every corner and
       setting.
     - Pump bench (bench/run.sh pump CORNER): worst up/dn match over the
       control window 0.90 % tt, 2.98 % ss and 1.19 % ff, and 0.19 % or
       better over the lock window. The pulse offset at setting 0, which
       band 3 uses, is still out after three recorded attempts: worst over
       0.3 to 0.7 of vdd -3.4 ps tt, -3.7 ps ss and -3.3 ps ff (design note
       "Pump pulse offset over settings and levels"), listed in
       signoff/pending.
   * - 19
     - The sampler's replica tap buffer carries the selectors as an ideal 5
       fF, so its delay does not follow the trunk's bias-dependent gate load
       over corners.
     - low
     - The replica carries the tap-side input devices of the 32 selectors and
       the trunk wire.
     - Sampler bench at 4.0 GHz: no misread at tt, ss and ff, setup margin 67
       to 77 ps and hold margin 46 to 55 ps.
   * - 20
     - lane_codereg joins sel_b to sel_a through 20 ohm because two ports
       cannot share a net.
     - low
     - The sel_b port is dropped. Selector B's selects are selector A's
       rotated by one, wired in the lane_shifter level.
     - Lane bench at tt: the 17 code edges agree within 1.2 fs with the
       resistor-joined version. A held code 120 (selector A on tap 7, B on
       tap 0) was run once by hand to check the wrap.
   * - 21
     - The ss hold run's error moves from -7.0 to -5.5 ps over its ten judged
       cycles, and its mean is what static_phase_error reported.
     - high
     - Lock and static error come from the lock run's 32 settled cycles. The
       hold run gives power and lane figures and prints its drift.
     - Loop bench: the hold run starts from the lock run's node voltages and
       prints its drift, -0.06 ps tt, -0.01 ps ss and +0.06 ps ff over its
       judged cycles. Sign-off now runs the hold run at tt alone, where power
       is held; hold=1 runs it at ss or ff by hand.
   * - 22
     - The hold run's median time step is 2.00 ps, its maximum, so the step
       sets the CPU of every bench.
     - medium
     - Loop figures measured at 1, 2 and 4 ps maximum step; the largest step
       that moves them under 0.1 ps is used (design note "Time step of the
       loop bench").
     - Design note "Time step of the loop bench": against 1 ps, a 2 ps
       maximum step moves every figure by 0.003 to 0.021 ps, and 4 ps aborts
       on a clock edge, so 2 ps is kept.
   * - 23
     - ss, a comparator offset of 45 mV (3 sigma of a 2-fin pair): straight
       and swapped decisions disagree for any difference under 45 mV, so trim
       dithers 3.2 % of duty from its target.
     - high
     - Duty comparator offset held to 7 mV at 3 sigma by size or start-up
       trim, filter ripple under 3 mV at the sampling instant.
     - duty bench (bench/duty.sh) at tt, ss and ff: no wrong decision at
       0.5 % of duty either side, offset 2.67 / 2.72 / 2.68 mV at 3 sigma
       over 8 seeds (3.86 mV over 32 seeds at tt) against 7 mV, ripple at
       the sampling edge at most 1.22 mV against 3 mV, and a one-code trim
       step settled in 23 to 38 ns against the 64 ns of half a trim period
       at 4.0 GHz (hand runs of bench/run.sh duty), and lane_mc (duty_low,
       duty_high) with trim from those decisions (finding 11).
   * - 24
     - ss, tap 0 to 1 spacing: it collects three quarters of the static
       error, two tap buffers, the detector's buffer pair, every stage's
       true-to-complement skew and 7/4 of stage 0's skew, about 5 ps with the
       measured pump match.
     - high
     - Budget 3/4 abs(e) + systematic + 3 sigma_wrap <= 4 ps with abs(e) <= 1
       ps, systematic <= 0.5 ps and sigma_wrap <= 0.8 ps.
     - line_mc at ss (tap_spacing), listed as pending with its figure. The
       line bench prints the spacing errors without mismatch.
   * - 25
     - At 40 us per transistor and time point the planned benches sum to over
       600 CPU-minutes against 360.
     - high
     - Every bench sized before it is built, no run over 15 minutes, the sum
       kept under 280 CPU-minutes (section 2).
     - The CPU table of section 2, kept for every bench at each corner. The
       rotator sweeps in one deck of the DLL and the whole lane, its four
       shifters stepping in parallel over a quarter of the codes each, in two
       runs (four at ff), and its framed runs drive the lane from bench
       taps; lane_mc runs both pairs' paths without the code registers; the
       loop's comparison characterises the DLL tables alone and its hold run
       runs at tt only. With the rotator at every corner CI took 39.5
       minutes and 284 CPU-minutes in ngspice, and the forecast for the
       whole specification does not close (section 2).
   * - 26
     - ss: overlap of 24.5 % inside 0.2 to 0.8 of vdd falls to 10 % when each
       band keeps 86 to 88 % of its tuning, so the gap between lock and loss
       windows can take only about 26 mV a side, and no run measured drift at
       one process.
     - medium
     - Bands sized 1.5:1 with 10 % overlap inside the lock window (0.3 to 0.7
       of vdd), and the gap checked against the vctrl drift measured between
       0 and 100 C at one process.
     - Line bench at tt, ss and ff: bands 1.68 to 1.88:1 inside the lock
       window, least overlap 32.8 % (ss), and a vctrl drift of 27 to 33 mV
       between 0 and 100 C against a gap of 66.5 to 73.5 mV.
   * - 27
     - ss, a 5.0 GHz input past band 0's fast end restarts every window
       forever, and the failure flag never rises; an input locking between
       the lock window's slow threshold and 0.2 of vdd is neither stepped nor
       accepted.
     - medium
     - Step up on the lock window's slow threshold. The failure flag rises
       when band 3 reads past its slow end or band 0 restarts past its fast
       end a second time.
     - Logic bench cases cal_fail_above_every_band (ss, 5.0 GHz),
       cal_fail_below_every_band and lock_past_slow_threshold, and the DLL
       controller's directed testbench.
   * - 28
     - tt, the loop bench's lock run with the DLL controller through
       d_cosim: the controller's clock never toggles and it never arms. The
       divider was clocked from stage 0's output, stage 0 runs from a
       replica that bias_en switches off, and only the clocked controller
       sets bias_en.
     - high
     - The divider takes its clock from its own small receiver on the
       input pins ck_p and ck_n (dll_clkrx), with a spare in the tap slot of
       line_in (design note "Controller clock stopped with the bias"). A
       buffer on in_p alone, tried first, skewed the input pair and moved
       line_mc's tap spacing from 8.60 to 18.44 ps; a matching buffer on
       in_n made the ff transients abort (design note "Tap spacing after
       the divider's clock moved").
     - Loop bench at tt, ss and ff: the controller presets, arms and sets
       its lock flag inside the lock run. Line bench at tt, ss and ff: tap
       spacings at lock without mismatch.
   * - 29
     - CI's sign-off run took 47 minutes on a fresh clone against the 30
       aimed at and the 45 allowed: 28 bench jobs at once on 8 cores (load
       about 30), the ff lock run at 924 CPU s, lane_mc at three times its
       budget, the line's band ramps three times a corner, 53 of the lock
       run's 147 cycles before arming, and 12 to 13 % of time points
       rejected.
     - high
     - Every ngspice run of every bench takes one of as many shared slots
       as there are cores, in order of its bench's longest chain
       (bench/simulate.sh). The doubled-wire rows left CI for make wire2x.
       The lock run's preset is one controller cycle through the DLL
       controller's register, so it arms in cycle 29 (was 53) and runs 123
       cycles (was 147). lane_mc holds its restarts by pin sources in place
       of .ic. Newton tolerances come from a study on the judged figures
       (design note "Time step of the loop bench"). The line's band ramps
       run in three benches a corner, the line, the model and the loop's
       DLL tables (two bands), because benches share no results, and each
       bench ramps each band once.
     - CI's fresh clone of b50eb97 with an empty HOME: SIGNOFF OPEN in 18.8
       minutes on 8 cores, 140.3 CPU-minutes of user time for the whole job
       (131 in ngspice), every row met before still met (section 2). The
       Newton tolerance study is in the design note "Time step of the loop
       bench".
   * - 30
     - ss, 3.2 GHz: the first lane edge after a load that changes code bit
       5 comes 9.7 ps late (21.1 ps with doubled wire loads), and the
       rotator bench judges each segment's last code on its second cycle,
       so rotator_inl describes an edge that the product does not use.
     - high
     - Traced on a lane deck on bench taps: the selector and interpolator
       delay (129 ps at ss, 158 ps with doubled wires) is longer than a
       quarter period, so a load on out_(k+1) lands as the next edge's taps
       rise. Three attempts at the load instant and the decoders each
       mended one direction of a code step and broke the other (design note
       "Code loads that land while the next edge's taps rise"). A mend
       needs an architecture change, alternating selectors or an
       interpolator much faster than a quarter period at ss, which is not
       made yet.
     - Rotator bench at ss: the judged figures stay on settled edges
       (rotator_monotonic 1.74 ps, rotator_inl 1.43 ps), and the first-edge
       curve is printed beside them (first_edge_inl_ps 11.88, 24.37 with
       doubled wires); rotator_first_edge stays pending with its attempts.
   * - 31
     - The listed miss loss_of_lock keeps the logic bench's row pending with
       failures = 1, so a second, new failure gives failures = 2 and CI
       stays green.
     - medium
     - Listed misses are read from one list (bench/logic/listed_misses),
       each with its reason and its row in the pending list, and are
       counted apart in listed_misses. failures counts every other failed
       case (design note "Listed miss hid new logic failures").
     - Logic bench: failures 0 of 21 cases, listed_misses 1
       (loss_of_lock, pending row logic_loss_of_lock). A copy of the list
       naming a pending row that is missing stops the bench before any case
       runs.
   * - 32
     - ss, 16 seeds: spacing_3sigma_ps is 8.54 against 4 ps. Both wraps
       move together with a sigma of about 2.4 ps, half from the static
       error of detector, pump and their buffers and half from the stages,
       against the 0.8 ps of finding 24.
     - high
     - After the whole specification is built: a design change aimed at a
       wrap sigma of 0.7 ps, sized device by device from seeded runs with
       mismatch on one group at a time, and reviewed before it is built.
       Three attempts are recorded (design note "Delay line: wrap spacing
       and its spread").
     - Planned. line_mc at ss (tap_spacing) stays pending with its figure.
   * - 33
     - ss: tap 2's own edge is 29 to 33 ps against the 15 to 25 ps planned
       for the trunk, which turns device noise into more timing jitter at
       every selector and interpolator input and moves the interpolator
       away from its linear range.
     - medium
     - The jitter bench reports the trunk among its contributors at every
       corner, and the tap buffers are resized where it is among the
       largest.
     - Planned: the jitter bench (random_jitter, pending).
   * - 34
     - A frequency word of three codes an update is walked at two, and the
       pending sum saturates at 512 codes, so after the word returns to
       zero the lane goes on stepping for up to 256 updates.
     - low
     - The register block clamps the word at one code an update (about
       977 ppm) and reads back the applied value (design note "Frequency
       word past the step limit").
     - Logic bench case freq_word_limit (a word of three codes reads back
       as one code, 256 codes in 256 updates, none after the word returns
       to zero) and the lane controller's directed testbench
       (lane_freq_limit).
   * - 35
     - The first forecast of the whole specification reached about 293
       CPU-minutes before jitter, the flow, the margin run and four faults,
       and 300 CPU-minutes on 8 cores is 45 minutes on a host a fifth
       slower.
     - high
     - The ceiling is 240 CPU-minutes for the whole specification and 140
       for today's rows. The framed and margin runs step as the lock run
       does or replay the RTL's code vectors.
     - The forecast of section 2.
   * - 36
     - signoff's -j counts bench jobs, while line_mc runs four ngspice at
       once, lane_mc two and the characterisation two or three, and lane_mc
       needs about 720 CPU s a corner at 40 us a transistor and point.
     - high
     - One slot count shared by every ngspice launch of every bench, the
       longest chains first. lane_mc's restarts spent more than half of
       each run in the operating point, where ngspice clears the row of
       every .ic node on every Newton iteration; pin sources that let go at
       the first time step give the same start (design note "lane_mc
       runs spending most of their CPU on the restart").
     - lane_mc in the same run: 656 / 667 / 576 CPU s at tt, ss and ff (was
       1,187 / 1,384 / 1,152), every seed's trim codes and duty figures as
       before at ss; the run's slot queue held up to 98 runs with every
       slot busy.
   * - 37
     - lane_mc's duty figures rest on comparator decisions, some within
       0.11 mV of a trip point, and a relaxed reltol lets a filter node
       settle about 0.7 mV off, so one flipped decision moves a seed's trim
       by a code.
     - high
     - The study accepts a setting only on whole judged runs at tt, ss and
       ff, and for lane_mc only with every seed's trim walk and dither
       unchanged.
     - Design note "Time step of the loop bench": whole runs of the line
       and loop benches at tt, ss and ff and lane_mc's 8 seeds at ss, at the
       defaults and two relaxed settings. lane_mc takes reltol = 3e-3,
       vntol = 3e-5, abstol = 1e-11 (every seed's walk and dither
       unchanged). The loop bench keeps the defaults, since both settings
       moved its static error by 0.10 ps or more at tt, and so does the line
       bench, whose ff sweeps stopped on a time step under both and cost
       more in their repeats than the settings saved.
   * - 38
     - With code 32's first edge 9.7 ps late, a sweep judged on first edges
       reads min_step below 0 and INL about 9.4 ps, so judging first edges
       before the mend would turn two met rows into misses.
     - high
     - The first-edge judgement lands together with the mend. Until then
       the bench keeps today's judgement and prints the first-edge figures
       under names that no row reads.
     - Rotator bench at ss (first_edge_inl_ps, first_edge_min_step_ps), and
       the pending row rotator_first_edge.
   * - 39
     - A frequency word of two codes an update with a trim request of +1
       moves shifter 2 by three codes in one update, and a phase write
       cannot drain while the word holds the step at its limit.
     - medium
     - The word is clamped at one code an update, and trim is held in any
       update where step and trim together would exceed two codes (design
       note "Trim step on a two-code update").
     - Logic bench case word_limit_phase_and_trim (no shifter moves more
       than two codes, both phase writes paid, trim held at the limit), and
       the directed cases trim_at_step_limit and phase_write_at_limit.
   * - 40
     - The source paper's margin test shortens four consecutive periods and
       then stretches one, while the lane logic updates once a frame of
       eight cycles, so at most one period a frame can be shortened and an
       N-code return passes the tracking limiter's two codes.
     - medium
     - The margin mode works at the frame's granularity: a burst shortens
       the transitional period of N consecutive frames by a programmed
       number of codes, and one stretch frame returns them through the same
       two loads outside the tracking limiter, with its own load-timing
       budget. The datasheet states its coverage against the paper's.
     - Planned: the margin-test runs (margin_modes, pending).
   * - 41
     - The code registers have no reset. In framed mode they load only in
       cycles 4 and 5 of a frame counted on out_0, and registers that power
       up on one code give four coincident shifter edges, which the
       interleaver can't order, so out_0 stops, the count never advances and
       the lane never starts.
     - high
     - The lane controller holds every high in reset and up to its first
       clock edge, so the registers take its reset codes on every cycle,
       and its codes first move at the next clock edge, once every has
       fallen (design note "Lane that never starts in framed mode").
     - Logic bench cases reset_codes, every_after_reset and
       first_clock_after_reset; the rotator bench's framed runs start from
       an unpowered lane at every corner.
   * - 42
     - The lane code outputs change about 219 ps after the lane clock's
       falling edge at the slow corner in the routed logic (clock tree
       102 ps, clock to output 73 ps, output buffering 44 ps), against the
       architecture's 150 ps, and the lane configuration word crossed into
       the falling-edge controller in half a frame cycle.
     - medium
     - The configuration transfer lands on the controller's own falling
       edge. The code registers need a shallow clock branch, or the code
       path a share of its margin to the first register load (868 ps at
       4.0 GHz and ss in the framed runs).
     - make flow by hand at 7f0bbd8: setup_slack_ps −103.45 at slow (was
       −574 after the tree with the rising-edge transfer), hold +16.13,
       route violations 0 (pending rows flow_setup and flow).
   * - 43
     - A stretch of N·ΔP codes in one frame, outside the tracking limiter,
       moves every shifter by up to 21 codes in one load.
     - medium
     - The lane controller refuses a burst with N·ΔP above 21 codes, which
       keeps the stretch's latest loads at least 11 codes clear of the old
       tap pair's fall.
     - Logic bench cases of the margin mode; make margin-run at tt: a burst
       of four periods two codes short and a stretch of eight codes with
       extra_edges 0 (design note "Margin-test burst on the transistor
       lane"). ss is not run.
   * - 44
     - ss, 4.0 GHz, a framed update that steps every shifter two codes down
       across a tap: shifter k loads on out_(k+1) a quarter period after its
       own edge, and its select and weight lines move 115 to 186 ps after
       that edge, while the next edge's first tap rises 121 ps after it.
       Five output edges are lost (extra_edges 7).
     - high
     - Each code register is clocked by its own shifter's edge and holds
       decoded select and weight lines, and the two selectors split by tap
       parity, so that a step across a tap moves only a selector that
       drives at most two units (architecture, sections 2 and 4).
     - Planned: framed updates up and down across a tap at 2.5 and 4.0 GHz
       at every corner (rotator_glitch), the sweep judged on first edges
       (rotator_monotonic, rotator_inl) and make frames with doubled wire
       loads. rotator_glitch stands in signoff/pending with its figure.
   * - 45
     - ss, 3.2 GHz, a framed update two codes down keeps every edge but
       puts one interval 17.9 ps off the quarter-period rule (6.4 ps at tt
       and 4.0 GHz), and no row judges the rule.
     - high
     - The rotator bench prints interval_error_ps, the worst interval of
       its framed updates against a quarter of the 0° edge's move, on first
       edges, and the row rotator_interval holds it to 2.5 ps at every
       corner.
     - Planned: the framed runs on first edges. rotator_interval stands in
       signoff/pending until the bench prints it.
   * - 46
     - The routed logic at slow with a 5 % derate: every lane code output
       misses 150 ps from the lane clock by up to 103 ps (finding 42).
     - medium
     - The lane controller's outputs settle within 500 ps of its clock, and
       flow/kinphase.sdc constrains them at 500 ps.
     - Flow bench (flow_setup): setup slack +149.34 ps at slow and
       +315.62 ps at fast in CI's fresh clone of c083c12 and by hand at
       812ae71.
   * - 47
     - The flow took 40 CPU-minutes alone on the machine, and a layout
       fault that routes again doubles it, which does not fit CI.
     - medium
     - The flow runs once in CI with each of its threads holding a shared
       slot and a budget of 30 CPU-minutes, and the layout fault times the
       routed layout that the flow bench keeps again (make flow-retime).
     - Flow bench (flow_cpu_s): 2,347 CPU s by hand at 812ae71, against
       1,800, and 4,519 in CI's slower run of c083c12; the budget is missed
       (design note "Flow over its CPU budget"). The fault
       lane_clock_period in signoff's faults check, 20 s a copy by hand.
   * - 48
     - A load enable taken from the frame count reaches shifters 1 to 3
       through the divider, the frame compare and the code choice in well
       over a quarter period at ss, so a register can sample lines in
       transition, or shifter 0 can load a cycle after the others.
     - high
     - The load enable passes round the shifters in edge order: a flop
       clocked by s_0 takes the frame decode, and each of s_1 to s_3 takes
       the one before, a quarter period a hop.
     - Planned: the framed runs at every corner, with interval_error_ps on
       first edges.
   * - 49
     - A register clocked only by its own shifter's edge that powers up on
       a pattern selecting no tap never sees a clock edge and never loads.
     - high
     - The lane's reset presets each register asynchronously to code 32k,
       which the controller holds in reset.
     - Planned: a short lane run that starts with a register selecting no
       tap and shows edges once the reset is released.
   * - 50
     - 4.0 GHz, ss, doubled wire loads, a two-code step down across a tap:
       counted to the new code's earliest tap, a load leaves 59 ps (39
       after the margin) against the 70 ps counted over a whole period.
     - medium
     - The allowance is counted to the new code's earliest tap: 68 ps at ss
       and 39 ps with doubled wire loads for the register's clock to output
       and line drivers, and a line that lands late moves at most two units
       of a tracking step.
     - Planned: the register's clock-to-line figure at each corner and
       wire load, and rotator_interval.
   * - 51
     - A tap spacing design exactly at its budget reads above 4 ps for
       about 40 % of 16-seed sets, because the mean's and the σ's own
       spread over 16 seeds are 0.25σ and 0.18σ.
     - high
     - Each spacing's true σ is held to 0.75 ps (0.45 ps on each wrap from
       the static error and 0.6 ps from the stages and tap buffers), and
       make mc200 confirms it.
     - Planned: shares by device group and the line and detector sized
       from them. tap_spacing stands in signoff/pending with its figure.
   * - 52
     - Devices at a fixed current (starving devices, pump sources, bias
       mirrors) gain little from fins alone, and the detector's buffers
       load all ten stage outputs.
     - high
     - Overdrive for every fixed-current device (longer devices, or
       degeneration by an ideal resistor with the diode side alike), area
       on the detector's flops and the pump's switches, a shorter overlap,
       growth of the buffers counted in the line's power, and input
       swapping reviewed before it is built.
     - Planned, as finding 51.
   * - 53
     - Decoded lines in kit flops add about 1,600 transistors a lane, which
       no 15-minute rotator run can carry.
     - high
     - A compact register cell of about eight devices a line (lane_codereg
       at most 400 transistors), and the rotator bench sized again before
       it is built: runs under 15 minutes started in lock from node
       voltages saved by the same bench, at most 1,800 CPU s a corner.
     - Planned: the CPU table of section 2 with the new rotator bench.
   * - 54
     - The register's clock wire and input load s_k and not sbar_k, which
       moves the pair-sum skew against its 1 ps allowance.
     - low
     - An identical dummy on sbar_k.
     - Planned: lane_mc's pair sums.
   * - 55
     - The plan gave lane_interp no trim port and trim a one-code step,
       while the lane carries a half-code delay set by code bit 7.
     - low
     - The plan carries the port (trimb) and the half-code step.
     - lane_interp's trimb port and the half-code trim (design note "Duty
       trim in half codes"); lane_mc at tt, ss and ff (duty_low and
       duty_high).
   * - 56
     - ff at 0.735 V and 100 °C: band 3 reaches only 189 ps at the
       window's slow end (range_low 2.69 GHz).
     - high
     - A third band-3 capacitor, switched by both band bits.
     - range_low_hot, band_overlap_hot; fault line_band_cap.

2. CPU cost
===========

ngspice with the kit's OSDI BSIM-CMG model costs about 40 us per transistor
and accepted time point, and devices that hold still cost as much as
switching ones, so device count sets every budget (design note "Simulation
cost per transistor and time point"). Each bench was sized with that figure
before its first run. Every ngspice run of every bench takes one of as many
shared slots as the machine has cores, in order of its bench's longest chain
of runs (bench/simulate.sh, design note "Sign-off run with one ngspice
slot"), so no run shares a core. Runs use a 2 ps maximum step except the
line bench's lock and drift runs at 1 ps, the loop's lock run at ff at
1.5 ps and the rotator's sweeps and framed runs and line_mc at 3 ps. Newton tolerances are
ngspice's defaults in every bench but lane_mc, from the study in the design
note "Time step of the loop bench".

The table lists each bench's budget and its measured CPU, as each bench
prints it, in `signoff run signoff/kinphase.toml --release` on a fresh
clone of 812ae71 with an empty HOME (the benches and faults that CI runs,
39.9 minutes on 8 cores with the machine to itself, build and unit tests
included: the spec check 2,107 s and the faults 226 s). Its ngspice runs
took 221 CPU-minutes and the flow 40. The figures of CI's fresh clone of
86eb1de (24.9 minutes, 175 CPU-minutes in ngspice, before the flow and the
jitter bench) are given beside them where they differ by more than a
tenth. The CPU of a run depends on what shares the machine with it: in
CI's fresh clone of c083c12 the same decks took about 1.7 times the CPU of
86eb1de, and against the run of b50eb97 (18.8 minutes, 131 CPU-minutes in
ngspice) they took 1.1 to 2.9 times as much. Transistor counts are the
devices of each deck with its subcircuits expanded.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Transistors
     - Time points (tt)
     - Budget, CPU s a corner
     - Measured CPU s (tt / ss / ff)
   * - loop, lock run (DLL, the 32 trunk selectors' tap devices, the DLL
       controller through d_cosim), preset one controller cycle
     - 553
     - 26,973
     - 420
     - 293 / 228 / 380 (1.5 ps step at ff); 243 / 225 / 330 at 86eb1de
   * - loop, hold probe and hold run (whole deck), at tt alone
     - 2,769
     - 1,183 + 4,064
     - 430
     - 98 + 326 / not run / not run
   * - loop, DLL tables for the model comparison (line in two bands,
       detector, pump)
     - 40 to 250 a deck
     -
     - 150
     - 247 / 240 / 282; 209 / 188 / 228 at 86eb1de
   * - line (four band ramps side by side, lock runs, pump table, drift
       runs), at tt, ss and ff, and at ff with 100 °C for range_low_hot
     - 263 (the line level)
     - 47,544
     - 300
     - 245 / 274 / 283; 250 / 345 / 267 and 244 at ff with 100 °C in CI's
       fresh clone of f14cc63, where band 3's ramp at ss ran twice
   * - line_mc at ss (nominal run, then a pull run and a judged run for each
       of 16 seeds, all seeds at once)
     - 569
     - 3,270 a judged run (mean)
     - 1,000
     - 1,281 at ss; 875 at 86eb1de
   * - rotator, pre-run (DLL) and sweep runs (DLL and the whole lane), two
       at tt and ss and four at ff
     - 569 and 2,449
     - 7,067 and 5,529 + 5,488
     - 1,200
     - 922 / 864 / 1,776
   * - rotator, framed runs (the whole lane from bench taps, the lane
       controller through d_cosim) at 3.2 and 4.0 GHz, 27 cycles each
     - 1,960
     - 4,295 + 3,833
     - 500
     - 465 / 426 / 468; 356 / 352 / 395 at 86eb1de
   * - lane_mc (nominal run, then two-period runs at each half-code trim,
       8 seeds at once, restarts held by pin sources)
     - 1,136
     - 401 a run (ss)
     - 550
     - 610 / 737 / 592; 509 / 599 / 489 at 86eb1de
   * - harmonic (decisions deck and setup and hold sweep deck)
     - 138 a deck
     - 1,584 + 11,410
     - 40
     - 32 / 29 / 33
   * - model (characterisation in tables mode, then the model's sweep and
       tracking runs, kpmodel from make model)
     - 40 to 560 a deck
     -
     - 450
     - 477 / 481 / 510 (characterisation); 381 / 383 / 399 at 86eb1de
   * - jitter (a reference and 20-kick transients on four small decks, two
       repeats at half the charge, .noise at each node's bias point; 33 runs)
     - 8 to 165 a deck
     - 106,783 (19 transients)
     - 300
     - 222 / 220 / 211; 347 at ss with doubled wire loads, by hand at
       3e4e6ab
   * - logic (Verilator build, 22 cases, Icarus reset test)
     - none
     -
     - 60 (aim)
     - about 50, no corner
   * - flow (OpenROAD-flow-scripts to the routed layout, timing at slow,
       fast and typical), one slot, and four for routing
     - 10,693 cells
     -
     - 1,800 (30 CPU-minutes)
     - 2,401 in the same run (17.5 minutes); 2,600 by hand at 58e0d59 on
       eight threads with the machine otherwise idle (10.8 minutes); 4,519
       in CI's fresh clone of c083c12 on eight threads alone on the machine
       (19.5 minutes)
   * - faults: the logic's step-limit fault (make logic-check), the
       sampler's clock fault (make harmonic-check, three corners), the
       line's band capacitor (range_low_hot rerun, one line run at ff and
       100 °C on the patched copy), the lane clocks at the wrong period
       (make flow-retime on the kept layout); each command on a clean copy
       and a patched one
     - none; 138 a harmonic deck; 251 a line deck
     -
     - 540 in all (aim)
     - 226 s of wall time for all four in the same run; 110 s in CI's fresh
       clone of f14cc63, with the line's band fault 214 CPU s on the patched
       copy; by hand, the flow's 20 s a copy
   * - margin burst and stretch, make margin-run, outside CI (framed lane
       deck, 43 periods)
     - 1,960
     - 10,390
     - 800
     - 682 at tt

The budgets of the sign-off benches sum to 12,620 CPU s, 210 CPU-minutes,
with the line at ff and 100 °C. The run above took 221 CPU-minutes in
ngspice and 40 in the flow, 261 in all, and 39.9 minutes, inside the 45 allowed and over the 30 aimed at. The
rotator (82 CPU-minutes, 30 of them its four sweeps at ff) and line_mc are
over their budgets, and the loop's DLL tables and lane_mc a little over.

**The whole specification.** Every part that CI runs is now measured in
the run above. The table adds the margin run, which runs outside CI.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
     - Source
   * - the rows' benches in ngspice, the rotator and jitter at every
       corner
     - 221
     - measured, `signoff run --release` on a fresh clone of 812ae71
   * - the line at ff and 100 °C (range_low_hot and band_overlap_hot)
     - 4
     - measured, CI's fresh clone of f14cc63
   * - flow
     - 40
     - measured, the same run as the benches
   * - four faults (harmonic 2, line band 4, logic 1, flow 1)
     - 8
     - line band fault measured in CI's fresh clone of f14cc63, logic
       fault and flow retime by hand, harmonic estimate
   * - margin burst and stretch, one lane run
     - 11
     - measured, make margin-run at tt
   * - sum
     - 284
     -

It sums to about 284 CPU-minutes against 240, 44 over, with the machine
to itself, and more on a slower or busier host (the flow alone took 75 in
CI's fresh clone of c083c12). The flow took 40 CPU-minutes against its 30
(design note "Flow over its CPU budget"). The rotator (eight sweep runs of
2,449 transistors, four pre-runs of 569 and six framed runs, 82
CPU-minutes) is the largest part, and the lane's register of decoded lines,
which the next lane design adds, must come with a rotator bench sized again
at most 1,800 CPU s a corner. The levers are the rotator's rejected points
(17 to 23 % of its time points at the defaults), the model bench's
characterisation (half of it the line's four ramps to vdd, which the line
bench also runs), and a rotator sweep deck that holds the DLL's taps from a
recorded lock in place of the transistor DLL.

The first closed loop, before stage 0, measured 41 us per transistor and
point on its lock run (900 transistors, 15,143 points, 565 CPU s at tt) and
39 us on its hold run (2,726 transistors, 3,215 points, 340 CPU s). One run of
the whole deck for the whole lock sequence took 2,028 CPU s, which is why the
loop bench runs in two parts.
