==============================================
kinphase design review findings
==============================================

1. Findings
===========

The plan was reviewed twice before design work, by reading and arithmetic.
The first review produced findings 1 to 10 and the second produced findings
11 to 15. Each row names the failing case, its severity, the fix taken (or
the reason for none) and the test or run that covers it. "Planned" marks a
covering run whose part is not built yet; such parts stand in
signoff/pending.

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
     - Planned: range_low, range_high and band_overlap at ss and ff, and
       the crossing runs.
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
       against 33.2, 4.2 and 3.5 ps for the normal start. Planned: model
       cold starts in both arming phases, logic bench cases.
   * - 3
     - At 3.6 GHz band 0 settles 65 mV past the window's slow end, where
       pump match and beta are not held.
     - high
     - dll_window compares vctrl with 0.2 and 0.8 of vdd. Band search and
       lock acceptance read it.
     - Planned: model sweep counting a lock outside the window as a
       failure, logic bench case past a band's slow end.
   * - 4
     - ss at 4.0 GHz: flops clocked by raw in_p have no setup margin on
       taps 3 and 7.
     - high
     - Sampler clocked through a replica tap buffer with the trunk load,
       deciding on taps 2 and 6.
     - Planned: harmonic at 4.0 GHz at every corner.
   * - 5
     - ss at 3.2 GHz: unequal loads on in_p and in_n and on line_out and its
       complement, and an unloaded stage 4, put the wrap spacing near 6 ps.
     - high
     - Dummy stage after stage 4. A dummy detector, sampler and divider on
       the opposite sides balance in_p against in_n and line_out against
       its complement.
     - The dll level as simulated by the loop bench. Planned: line_mc,
       static_phase_error at every corner, rotator_inl.
   * - 6
     - ss, band 0: beta falls to about 0.02, so 150 cycles leave settling in
       the judged window.
     - medium
     - Pump current set per band by two bits, beta held between 0.05 and
       0.5, lock run judged after 5/beta_min cycles.
     - The loop bench prints the measured per-cycle beta. Planned: line and
       pump benches printing beta at every corner.
   * - 7
     - Steps of two codes: with one load a frame the 0 to 90 degree
       interval stays 1.5 codes long for seven cycles.
     - medium
     - Transitional and final codes loaded in cycles 4 and 5 of the frame.
     - lane_codereg holds both loads. Planned: logic bench interval
       checks, dj_tracking in the model.
   * - 8
     - One extra inverter on sbar puts both outputs of a pair at 51.3 to
       51.9 %, which trim cannot move.
     - medium
     - s and sbar paths and the multiplexer's rise and fall matched by
       construction.
     - The loop bench prints each pair's duty sum. Planned: duty_low and
       duty_high with lane_mc.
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
     - Planned: duty comparator leaf, lane_mc trimming from it. Listed as
       duty_sensing in signoff/pending.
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
       from the line bench). Planned: controller rules in the logic, model
       start at ff and 2.5 GHz. Listed as band_search_restart.
   * - 13
     - The divided lane clock q[2] rises as the count goes from 3 to 4, so
       the controller's outputs change while shifters 0 and 1 load in
       cycle 4. A step from code 63 to 64 changes all seven bits.
     - high
     - The lane logic's active edge is the count's 7 to 0 change (falling
       q[2]). clk_div8 settles its count within a quarter period at
       4.0 GHz (44.7 ps at ss against 62 ps).
     - Planned: one framed update on the transistor lane with the logic's
       real output delays. Listed as lane_frame_edge.
   * - 14
     - An input whose locked vctrl sits at the window's slow threshold
       gives mixed readings in every window, so the search never steps up,
       and lock is refused or dropped as temperature drifts.
     - medium
     - Step up when any reading of a settled window is past the slow end.
       Accept lock in a narrower window than the loss window, with a gap
       that covers temperature drift, and count coverage inside the
       narrower one.
     - Planned: logic bench case at the threshold, model sweep with the
       narrower window. Listed as band_search_threshold.
   * - 15
     - A code load must pass register, decoder, selector and interpolator
       in half a period (125 ps at 4.0 GHz), and in framed mode shifter 0
       samples the count a quarter period after out_0. The rotator bench at
       3.2 GHz loading every cycle shows neither.
     - medium
     - extra_edges runs at 3.2 and 4.0 GHz at every corner and reports the
       worse, with framed transitional and final loads, and both paths get
       a budget.
     - Planned: rotator bench at both frequencies with framed loads. Listed
       as code_load_timing.

2. CPU cost
===========

The cost of ngspice with the kit's OSDI BSIM-CMG model was measured on the
loop bench's own runs (``bench/run.sh loop CORNER``, schematic, 2 ps maximum
step). It is about ten times the plan's assumption, and it does not fall for
devices that hold still, so device count and not fin count sets every budget.
The table lists the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors
     - Cycles
     - Time points
     - CPU s (tt / ss / ff)
     - us per transistor and point (tt)
   * - loop, lock run (DLL, 32 selectors on the trunk)
     - 900
     - 90
     - 15,143
     - 565 / 575 / 589
     - 41
   * - loop, hold run (whole deck)
     - 2,726
     - 19
     - 3,215
     - 340 / 328 / 350
     - 39
   * - loop as one run of the whole deck (first version, tt)
     - 2,726
     - 90
     - 15,143
     - 2,028
     - 49

The whole deck holds the DLL (516 transistors, with its balancing dummies and
the detector's input buffers), lane 0 (1,826) and the selectors of lanes 1 to 3
(384, eight selectors with their devices multiplied by three). One loop bench
run costs about 15 CPU minutes a corner, and sign-off runs it at tt, ss, ff and
at tt with doubled wire loads, in parallel.
