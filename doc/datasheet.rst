==================================================
kinphase receive-clock macro, ASAP7
==================================================

1. Description
==============

kinphase is the receive-clock macro of a four-lane serial receiver on ASAP7.
A delay-locked loop (DLL) takes the shared differential input clock, 2.5 to
4.0 GHz, and makes eight taps an eighth of a period apart. Each lane builds
four quadrature phases from those taps with four 128-step phase shifters and
an edge interleaver, so that its phase rotates without limit, tracks a
frequency offset of up to about 977 ppm, trims its own duty cycle in half
codes and runs margin-test bursts. The logic (DLL controller, four lane
controllers, registers) is synthesisable SystemVerilog. The supply is 0.7 V
±5 % over 0 to 100 °C.

Every figure below names the run that made it and its source: the model, the
schematic, or the schematic with doubled wire loads. Figures from sign-off
are those of CI's fresh clone of f14cc63 (``signoff run``, SIGNOFF OPEN).
This datasheet covers the built parts; section 9 lists what is still open.

2. Ports
========

The macro's signal ports are listed in the table below. Every block also has
vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - ck_p, ck_n
     - in
     - differential input clock, 2.5 to 4.0 GHz
   * - l\ *L*\ out0 to l\ *L*\ out3
     - out
     - lane L's quadrature outputs (0°, 90°, 180°, 270°)
   * - l\ *L*\ dec02, l\ *L*\ dec13
     - out
     - lane L's duty comparator decisions, to its lane controller
   * - l\ *L*\ c\ *k*\ t0..7, l\ *L*\ c\ *k*\ f0..7
     - in
     - transitional and final code of lane L's shifter k, bit 7 the half-code
       trim
   * - l\ *L*\ every, l\ *L*\ rst_n
     - in
     - load-every-cycle test mode and interleaver reset of lane L
   * - b0, b1, ip0, ip1, en, preset, arm, rst_n
     - in
     - DLL band, pump setting, bias enable, preset, detector arm, reset
   * - q2, q6, early, low, high, lock_low, lock_high
     - out
     - sampler readings and window comparator flags, to the DLL controller
   * - div0 to div2
     - out
     - the input divided by eight, clock of the DLL controller

The logic's own ports, the APB register bus among them, are listed in the
logic description ("kinphase logic", section 1).

3. Modes
========

The operating modes are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Mode
     - Behaviour
   * - lock from reset
     - the DLL controller searches the bands from the fast end, presets
       vctrl, arms the detector and raises ``locked``; a loss of lock
       restarts the search
   * - band override
     - the DLL controller holds the band given in DLL_CTRL
   * - tracking
     - each lane moves its four shifters by 0 to 2 codes an update, once a
       frame, from its phase word and a frequency word of up to one code an
       update
   * - duty trim
     - each lane trims pairs 0/2 and 1/3 in half codes from its duty
       comparators, one step each 64 updates
   * - margin test
     - a burst of N periods each ΔP codes short, then one stretch of N·ΔP
       codes that returns every edge ("kinphase logic", section 4)
   * - load every cycle
     - test mode: the code registers load on every cycle, for the rotator
       bench

4. Register map
===============

The registers are 32 bits wide on an APB bus with byte addresses, and are
listed in the table below, where L is the lane number. Their fields are
given in the logic description ("kinphase logic", section 5), and software
takes them from the generated header sw/kinphase_regs.hpp.

.. list-table::
   :header-rows: 1
   :widths: 20 18 8 54

   * - Register
     - Address
     - Access
     - Contents
   * - ID
     - 0x00
     - R
     - 0x4B500001
   * - DLL_CTRL
     - 0x04
     - RW
     - enable, band override, decision window, preset and release lengths
   * - DLL_PUMP
     - 0x08
     - RW
     - pump setting of each band
   * - DLL_STATUS
     - 0x0C
     - R
     - locked, loss, cal_fail, preset, arm, bias_en, band, pump, restarts
   * - LANE_CTRL
     - 0x10 + 0x10·L
     - RW
     - enable, trim enable, every, phase
   * - LANE_FREQ
     - 0x14 + 0x10·L
     - RW
     - signed frequency word
   * - LANE_STATUS
     - 0x18 + 0x10·L
     - R
     - trims in half codes, margin busy, taken, done and refused
   * - LANE_CODE
     - 0x1C + 0x10·L
     - R
     - each shifter's final code
   * - LANE_MARGIN
     - 0x50 + 0x04·L
     - RW
     - burst length N, ΔP in codes, start

5. Performance
==============

The specification's rows are listed in the table below with their figures
at each corner and the margin at the worst corner judged. The loop and lock
rows are at 3.2 GHz unless stated. range_low_hot and band_overlap_hot are
the project's own rows, which hold range_low and band_overlap at ff with
0.735 V and 100 °C, where the fast devices run faster hot at the slow end
of the lock window.

.. list-table::
   :header-rows: 1
   :widths: 20 12 9 9 9 9 12 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin
     - Source
     - Run
   * - range_low, GHz
     - ≤ 2.5
     - 1.36
     - 1.00
     - 2.07
     - 0.43
     - schematic
     - CI f14cc63
   * - range_high, GHz
     - ≥ 4.0
     - 6.09
     - 4.67
     - 7.54
     - 0.67
     - schematic
     - CI f14cc63
   * - band_overlap, %
     - ≥ 10
     - 50.8
     - 30.0
     - 60.5
     - 20.0
     - schematic
     - CI f14cc63
   * - range_low_hot, GHz (ff, 100 °C)
     - ≤ 2.5
     -
     -
     - 2.36
     - 0.14
     - schematic
     - CI f14cc63
   * - band_overlap_hot, % (ff, 100 °C)
     - ≥ 10
     -
     -
     - 46.3
     - 36.3
     - schematic
     - CI f14cc63
   * - static_phase_error, ps
     - ≤ 4
     - 0.81
     - 1.70
     - 0.62
     - 2.30
     - schematic
     - CI f14cc63
   * - tap_spacing, ps (3σ, 16 seeds)
     - ≤ 4 (ss)
     -
     - 8.41
     -
     - missed
     - schematic
     - CI f14cc63
   * - rotator_monotonic, ps
     - ≥ 0 (ss)
     -
     - 1.75
     -
     - 1.75
     - schematic
     - CI f14cc63
   * - rotator_inl, ps
     - ≤ 5 (ss)
     -
     - 1.22 on the second cycle at each code; 12.74 on the first edge
       after a load (missed, rotator_first_edge)
     -
     - 3.78 on the second cycle; missed on first edges
     - schematic
     - CI f14cc63
   * - rotator_glitch, extra edges
     - 0
     - 0
     - 7
     - 0
     - missed (ss)
     - schematic
     - CI f14cc63
   * - duty_low, % (8 seeds)
     - ≥ 48
     - 48.86
     - 48.45
     - 49.00
     - 0.45
     - schematic
     - CI f14cc63
   * - duty_high, % (8 seeds)
     - ≤ 52
     - 51.07
     - 51.18
     - 51.05
     - 0.82
     - schematic
     - CI f14cc63
   * - harmonic_detect, misreads
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - CI f14cc63
   * - power, mW (DLL and one lane)
     - ≤ 3 (tt)
     - 2.33
     -
     -
     - 0.67
     - schematic
     - CI f14cc63
   * - lock_error, ps
     - ≤ 10
     - 0.84
     - 1.64
     - 0.72
     - 8.36
     - schematic
     - CI f14cc63
   * - lock_start, ps
     - ≥ 20
     - 57.8
     - 59.1
     - 70.4
     - 37.8
     - schematic
     - CI f14cc63
   * - lock_time, µs
     - ≤ 2
     - 0.70
     - 0.70
     - 1.16
     - 0.84
     - model
     - CI f14cc63
   * - model_lock_failures
     - 0
     - 0
     - 0
     - 0
     - met
     - model
     - CI f14cc63
   * - model_agreement, %
     - ≤ 20
     - 6.77
     - 5.72
     - 10.28
     - 9.72
     - model against schematic
     - CI f14cc63
   * - dj_tracking, ps (stretch)
     - ≤ 4
     - 4.45
     - 5.07
     - 6.49
     - missed
     - model
     - CI f14cc63
   * - random_jitter, ps rms (estimate)
     - ≤ 3
     - 0.73
     - 1.06
     - 0.65
     - 1.94
     - schematic, .noise and kick sensitivities
     - CI f14cc63
   * - rotator_interval, ps
     - ≤ 2.5
     - 6.29 (4.0 GHz step down across a tap)
     - loses edges
     - 2.08
     - missed
     - schematic
     - CI f14cc63
   * - flow_violations
     - 0
     - 0
     -
     -
     - met
     - routed logic
     - CI f14cc63
   * - flow_setup, ps (slow and fast)
     - ≥ 0
     - +149.34
     -
     -
     - 149.34
     - routed logic
     - CI f14cc63
   * - flow_hold, ps (slow and fast)
     - ≥ 0
     - +15.17
     -
     -
     - 15.17
     - routed logic
     - CI f14cc63
   * - flow_derate, %
     - ≥ 5
     - 5.00
     -
     -
     - met
     - routed logic
     - CI f14cc63

The logic rows are met: the logic bench runs 22 cases with no failure other
than the listed miss loss_of_lock and no unknown output after reset. The
flow rows are held at the tt entry and timed by the flow itself at its slow
and fast corners with a 5 % derate, on OpenRCX parasitics. The worst setup
slack is at slow and the worst hold slack at fast.

tap_spacing, rotator_glitch, rotator_first_edge, rotator_interval and
dj_tracking miss, with their causes and attempts in signoff/pending and the
design notes. The rotator bench does not yet print the figure of
rotator_interval, the worst over updates up and down across a tap at 2.5
and 4.0 GHz read on first edges. Its row gives the worst interval error of
the framed 4.0 GHz step down across a tap, on which ss loses edges.

Random jitter is an estimate, not a noisy transient: each node's sensitivity
comes from small charge kicks on the smallest deck that holds its edge, and
each source's spectrum from .noise at the node's bias point, summed over
1 MHz to 1.6 GHz with the loop's high-pass on the line's own noise (design
note "Random jitter estimate from kick sensitivities and device noise").
The interpolator's slow split node sq is the largest source at every corner
(0.48, 0.74 and 0.45 ps at tt, ss and ff), then the line's shared bias
above the loop bandwidth (0.30, 0.37 and 0.29 ps). With doubled wire loads
the estimate at ss is 1.21 ps (bench/run.sh jitter ss wire=2 at 3e4e6ab).
The phase noise of each source at tt is plotted below, drawn by
doc/plots/phase_noise.py from the same run at tt.

.. image:: plots/phase_noise.png

The line's tuning curves, the span of stage 0 to the dummy stage against
vctrl for each band, are plotted below for tt, ss and ff, and for ff at
100 °C. The dashed lines are T/2 at 4.0 and 2.5 GHz, and the bands together
must reach both inside the lock window (0.3 to 0.7 of vdd). The plot is
drawn by doc/plots/tuning.py from the line bench's span tables of CI's fresh
clone of f14cc63 (schematic).

.. image:: plots/tuning.png

The lock transient of the DLL at tt and 3.2 GHz is plotted below from the
loop bench's lock run (``bench/run.sh loop tt`` at b9093d2, schematic, with
the DLL controller through Icarus), drawn by doc/plots/lock.py. The
controller presets vctrl to the fast end and arms the detector in band 1,
which the bench sets through the band override. The phase error, each
line_out edge against the nearest line_in_n edge, falls from 59.4 ps to a
tenth of that in 20 cycles and ends with a static error of 0.91 ps. The
bench shortens the preset to one controller cycle and the lock decision
window to four readings, so the lock flag rises earlier than with the
product's settings.

.. image:: plots/lock.png

6. Mismatch over 200 seeds
==========================

The recorded 200-seed runs are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Figure
     - Result
     - Run
   * - lane duty, mean − 3σ and mean + 3σ
     - 49.07 to 51.05 % (every seed ran)
     - make lane-mc200 at ss, 55a1c36, schematic
   * - tap spacing, 3σ
     - 9.86 ps (197 of 200 seeds ran)
     - make mc200 at ss, on the netlist whose divider was clocked from
       line_in, schematic

7. Doubled wire loads
=====================

Every binding row's figure and margin at wire 1 and wire 2 are given in the
doubled-wire report, which make wire2x writes from its runs.

.. include:: wire2x.rst

8. Power and area
=================

The loop bench's supply figure covers the DLL and one lane at tt and
3.2 GHz, 2.33 mW (CI f14cc63, schematic). The tap buffers drive the
selectors of all four lanes, and lanes 1 to 3 are in the deck as their
selectors alone, on a supply that is not counted. The hold run splits the supply current by block through a 0 V
source on each block's vdd pin, averaged over the same cycles as the total.
The split is given in the table below (``bench/run.sh loop tt`` at b9093d2,
schematic), and the blocks add up to power_mw within 0.001 %.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Block
     - Cells
     - Power, mW
     - Share, %
   * - line with its buffers
     - dll_inbuf, dll_replica, dll_stage, dll_tapbuf
     - 1.759
     - 75.6
   * - detector and pump
     - dll_pfd, dll_cp
     - 0.134
     - 5.8
   * - bias
     - dll_bias
     - 0.049
     - 2.1
   * - window and sampler
     - dll_window, dll_sampler
     - 0.094
     - 4.0
   * - divider and receiver
     - clk_div8, dll_clkrx
     - 0.016
     - 0.7
   * - lane shifters (four)
     - lane_shifter
     - 0.191
     - 8.2
   * - lane interleaver
     - lane_interleave
     - 0.054
     - 2.3
   * - lane frame divider
     - clk_div8
     - 0.009
     - 0.4
   * - lane duty comparators (two)
     - lane_duty
     - 0.022
     - 0.9
   * - total (power_mw)
     -
     - 2.327
     - 100

The figures are printed as power_<block>_mw, which no row reads. The
logic draws at most 5.70 mW at typical with OpenSTA's default switching
activity in the routed flow (CI c083c12), which overstates the controllers'
switching and is not part of the power row.

The area is given in the table below. The analog blocks have no drawn layout
on ASAP7, so their area is an estimate from their devices: 27 nm fin pitch by
54 nm gate pitch a fin, times four for contacts, wells and local wiring, and
the explicit capacitors as metal-oxide-metal at 2 fF/µm². Wire loads and
the ideal resistors are not counted.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Part
     - Devices
     - Fins
     - Area, µm²
   * - DLL
     - 657
     - 10,009
     - about 58 of devices, 274 of capacitors (548 fF)
   * - four lanes
     - 7,664
     - 21,216
     - about 124 of devices, 550 of capacitors (1,099 fF)
   * - logic (routed)
     - 10,693 cells
     -
     - 1,462 of cells in a 3,385 core (CI c083c12)

The routed logic is pictured below, metal 1 to 7 from the GDS that the same
flow run kept (62.4 µm square), drawn by doc/plots/layout.py with KLayout.

.. image:: plots/layout.png

9. Open items
=============

signoff/pending lists every open row and part with its reason and figure.
The flow misses its budget of 30 CPU-minutes with 40 (design note "Flow
over its CPU budget"). `signoff run signoff/kinphase.toml --release` on a
fresh clone of 812ae71 ended with SIGNOFF FAIL: tap_spacing,
rotator_glitch and rotator_interval stand open, each in signoff/pending.

The doubled-wire report of section 7 was written before the half-code trim
and the jitter bench, whose doubled-wire figure is given in section 5. With
the half-code trim, lane_mc at ss with doubled wire loads gives duty cycles
of 39.67 to 60.71 % over 8 seeds against 48 to 52 % (``bench/run.sh
lane_mc ss wire=2`` at ac29752, schematic with doubled wire loads). The
misses come from odd trims beside a tap change (design note "lane_mc
restarts that lost their first frame edge with doubled wire loads").
