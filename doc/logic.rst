==============================================
kinphase logic
==============================================

1. Design
=========

The logic is synthesisable SystemVerilog for ASAP7 standard cells, with its
constants and register map held once in the package ``kinphase_pkg``. The top,
``kinphase_logic``, holds one DLL controller (``dll_ctrl``), four lane
controllers (``lane_ctrl``) and the register block (``kinphase_regs``). Every
flop has an asynchronous active-low reset. Each reset input must be released
just after a rising edge of its own clock, which leaves the lane controllers
half a cycle of recovery time before their falling edge.

The ports of ``kinphase_logic`` are listed in the table below. Lane L of a
per-lane vector is its L-th slice, so lane L's codes are
``code_t[28L+27:28L]``, with shifter k of the lane in bits [7k+6:7k] of that
slice, and its fine bits are ``fine_t[4L+3:4L]``, with shifter k in bit
4L+k.

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Port
     - Dir
     - Function
   * - ``dll_clk``, ``dll_rst_n``
     - in
     - DLL clock and reset
   * - ``lane_clk[3:0]``, ``lane_rst_n[3:0]``
     - in
     - lane clocks and resets
   * - ``pclk``, ``presetn``
     - in
     - bus clock and reset
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB response
   * - ``low``, ``high``, ``lock_low``, ``lock_high``
     - in
     - window comparators of vctrl
   * - ``q2``, ``q6``
     - in
     - tap sampler
   * - ``band[1:0]``, ``pump[1:0]``
     - out
     - line band and pump setting
   * - ``bias_en``, ``preset``, ``arm``
     - out
     - bias enable, vctrl preset to the fast end, detector arm
   * - ``locked``, ``loss``, ``cal_fail``
     - out
     - DLL flags
   * - ``dec02[3:0]``, ``dec13[3:0]``
     - in
     - duty comparator decisions of each lane
   * - ``code_t[111:0]``, ``code_f[111:0]``
     - out
     - transitional and final codes of each lane
   * - ``fine_t[15:0]``, ``fine_f[15:0]``
     - out
     - transitional and final fine bits of each lane (code bit 7)
   * - ``every[3:0]``
     - out
     - load-every-cycle test mode of each lane

The logic runs in six clock domains, one for the DLL, one for each lane and
one for the bus, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 38

   * - Clock
     - Source
     - Edge
     - Flops
   * - ``dll_clk``
     - line input divided by eight
     - rising
     - DLL controller, DLL side of the crossings
   * - ``lane_clk[L]``
     - out_0 of lane L divided by eight
     - falling
     - lane controller (the count's 7-to-0 change)
   * - ``lane_clk[L]``
     - out_0 of lane L divided by eight
     - rising
     - lane side of the crossings
   * - ``pclk``
     - register bus
     - rising
     - registers, bus side of the crossings

The lane controller changes its codes on the falling edge, so they settle long
before the code registers load in cycles 4 and 5 of the frame. The crossing
flops of a lane use the rising edge, which leaves half a frame cycle for every
path between them and the controller.

2. DLL controller
=================

2.1 Readings
------------

The controller reads the four window comparators (``low``, ``high``,
``lock_low``, ``lock_high``) and the tap sampler (``q2``, ``q6``) once a
cycle, through two synchronising flops, so a reading acts two cycles after it
is presented. A reading is inside the lock window when neither ``lock_low`` nor
``lock_high`` is set. The sampler reads right when ``q2`` is 0 and ``q6`` is 1,
and any other pair is wrong. A window is 2\ :sup:`window_log2` consecutive
readings (64 by default).

2.2 Sequencer
-------------

Calibration starts when ``enable`` rises, at band 0 or at the override band.
The states and their outputs are given in the table below. Every output is a
flop, so ``preset`` and ``arm`` never glitch.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 10 60

   * - State
     - preset
     - arm
     - bias_en
     - Action
   * - IDLE
     - 1
     - 0
     - 0
     - Waits for ``enable``. Dropping ``enable`` returns here from any state.
   * - PRESET
     - 1
     - 0
     - 1
     - Holds vctrl at the fast end for ``preset_cycles`` cycles with the new
       band applied.
   * - RELEASE
     - 0
     - 0
     - 1
     - Releases the preset for ``release_cycles`` cycles before the detector
       is armed.
   * - SETTLE
     - 0
     - 1
     - 1
     - Lets the loop settle for one window. Readings are not judged.
   * - JUDGE
     - 0
     - 1
     - 1
     - Judges readings and windows (section 2.3).
   * - LOCK
     - 0
     - 1
     - 1
     - Asserts ``locked`` and watches for loss of lock.
   * - FAIL
     - 1
     - 0
     - 1
     - Asserts ``cal_fail`` and stops until ``enable`` is cleared and set again.

The lengths of PRESET and RELEASE are fields of DLL_CTRL, 4 and 2 cycles at
reset, which are the product's settings. Both are at least one cycle, so arm
never rises in the cycle in which preset falls, and it rises ``preset_cycles``
plus ``release_cycles`` cycles after the sequencer enters PRESET. A transistor
bench that starts from a known vctrl can shorten the preset to one cycle. The
model holds vctrl at vdd for as long as preset is high, so only a transistor
run, such as the loop bench's, can show whether one cycle takes vctrl to the
rail.

2.3 Decisions
-------------

In JUDGE the rules below are applied in order. A step or restart goes through
PRESET and RELEASE again, so the detector is re-armed every time.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Action
   * - Any reading with ``lock_low`` in band 0 to 2
     - Step up one band.
   * - Any reading with ``lock_low`` in band 3
     - FAIL.
   * - A window with ``high`` on every reading
     - Restart at band 0. The second such window in band 0 since the start
       goes to FAIL instead.
   * - A window with the sampler wrong on every reading
     - Restart at band 0 (harmonic lock).
   * - A window with every reading inside the lock window and the sampler
       right
     - LOCK.
   * - Any other window
     - Judge another window. The sixteenth undecided window in a row goes
       to FAIL.

The last rule gives an exit to a loop that settles between the lock window's
fast threshold and the fast end of the loss window, which neither steps nor
locks. In band 0 this is an input above the band's lock window, and in a
higher band it cannot occur while the bands overlap inside the lock window.

In LOCK, a reading with ``low`` or ``high``, or a window with the sampler wrong
on every reading, clears ``locked``, sets ``loss`` and restarts at band 0.
``loss`` and ``cal_fail`` are cleared only by the next start. ``restarts``
counts restarts since reset, band steps not included, and stops at 255. The
pump setting is taken from ``pump_by_band`` for the band in use.

2.4 Lock time
-------------

With the reset settings, a band that is left at its first judged reading costs
4 + 2 + 64 + 1 = 71 cycles, and the band that locks costs 4 + 2 + 64 + 64 =
134 cycles. A search from band 0 to band 3 therefore takes about 350 cycles,
1.1 µs at 2.5 GHz, after ``enable`` has crossed into the DLL domain. This
assumes that vctrl leaves the lock window within the settling window whenever
a band cannot reach the input, which the model must show.

3. Lane controller
==================

Shifter k is nominally at ``phase`` + 32k codes. Each falling edge of
``lane_clk`` is one update. The signed frequency word is added to an
accumulator in 1/1024 code, and the whole-code part of the accumulator, limited
to ±2, is the step dP of the update. A change of ``phase`` is added to the
accumulator as whole codes, so the codes walk to a new phase at the step
limit, the short way round the 128 codes. While ``enable`` is low the codes
hold, and the transitional codes are written equal to the final ones, because
the code registers load both in every frame and would otherwise repeat the
last step's transitional load.

The register block limits the frequency word to one code an update (±1024,
about 977 ppm), which leaves a code of headroom under the step limit. A phase
change is then paid at one code an update or more even with the word at its
limit, and no backlog builds up in the accumulator, so the lane stops within
the crossing's few updates when the word returns to zero.

Every update carries a transitional and a final code for each shifter, given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Shifter
     - Transitional code (``code_t``)
     - Final code (``code_f``)
   * - 0
     - unchanged
     - moved by dP
   * - 1, 2, 3
     - moved by k·dP/4, rounded half up
     - moved by dP, plus the code carry of the trim step on shifters 2 and 3

The transitional moves are rounded afresh in every update and measured from
the final codes of the update before. Rounding k·dP/4 for each shifter carries
the remainder from one shifter to the next, so every interval of the
transitional period changes by 0 or by one code in the direction of dP.
Nothing is carried into the next update, because the final load has already
put every shifter on its code and an old remainder would move an interval
against the step. The moves for each step are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - dP
     - Shifter 1
     - Shifter 2
     - Shifter 3
   * - −2
     - 0
     - −1
     - −1
   * - −1
     - 0
     - 0
     - −1
   * - +1
     - 0
     - +1
     - +1
   * - +2
     - +1
     - +1
     - +2

Duty trim is enabled by ``trim_en``. A trim period is 64 updates, and the
decisions of its second half are counted, after the comparator filter has
followed the previous step. At the end of the period a majority of ``dec02``
set moves shifter 2 half a code earlier, a majority clear moves it half a
code later, and a tie leaves it. ``dec13`` moves shifter 3 in the same way.
The present trims are ``trim02`` and ``trim13``, signed and in half codes,
from −32 to +31 (−16 to +15.5 codes). The duty decisions pass two
synchronising flops, and ``every_in`` is retimed by one flop on the way to
``every``.

Every shifter has a fine bit beside its code, which delays its edge by about
half a code when set. The fine bit is loaded with the code, so ``fine_t``
carries the fine bit of the last final load and ``fine_f`` the new one.
Shifter 2 is placed ``trim02 >>> 1`` codes (arithmetic shift) from its
nominal code, with ``trim02[0]`` as its fine bit, and shifter 3 likewise
with ``trim13``. The fine bits of shifters 0 and 1 are always 0. A trim step
therefore moves the code only when it carries across a whole code, as the
table below shows.

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - Trim before the step
     - Step
     - Code
     - Fine bit
   * - even
     - +1
     - unchanged
     - set
   * - odd
     - +1
     - +1
     - cleared
   * - odd
     - −1
     - unchanged
     - cleared
   * - even
     - −1
     - −1
     - set

Outside a margin burst (section 4), no shifter moves by more than two codes
in one update. A code carry in the direction of a step of two codes would
move its shifter by three, so that trim step is dropped in that update, while
a carry against the step goes through. A step that only sets or clears the fine bit leaves the code where
dP puts it and always goes through. The period's votes are cleared whether
the step is dropped or not, and the next period decides again. With the
frequency word at its limit a carry is dropped only while a phase change is
being paid.

4. Margin test
==============

The margin test is that of the operation example in "A 1-to-2GHz 4-Phase
On-Chip Clock Generator with Timing-Margin Test Capability" (clock generator
operation example, Figure 9.2.5). A burst of shortened periods stresses the
circuits that the lane clocks, and one stretched period then returns every
edge to its timing, so the lane stays in step with the clock domains around
it. The lane controller updates once a frame, so each frame of a burst of N
shortens one period (the transitional period) by ΔP codes, and one stretch
frame lengthens its transitional period by N·ΔP codes. Both use the two loads
of a tracking update (section 3) with dP = −ΔP in the burst and dP = +N·ΔP in
the stretch. Shifter 0 keeps its code in the transitional load, shifter k
moves by k·dP/4 rounded half up, and every shifter moves by dP in the final
load. Every interval of a stressed period therefore changes by dP/4 rounded up
or down, never against dP, and every other period keeps its length.

4.1 Sequence
------------

A request is a change of the lane's request bit, which toggles on every start
written to LANE_MARGIN (section 5). The controller takes a request at the
first update in which no burst is running and answers it with ``taken``, the
request bit as it was taken. The updates of an accepted burst are given in the
table below, counted from the update that takes the request.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Update
     - dP
     - Status
     - Tracking and trim
   * - 0, request taken
     - 0
     - busy set, done cleared
     - held
   * - 1 to N
     - −ΔP
     - busy
     - held
   * - N + 1, stretch
     - +N·ΔP
     - busy
     - held
   * - N + 2
     - tracking step
     - busy cleared, done set
     - resumed

A request is refused when the lane is disabled, ``every`` is set, N or ΔP is 0,
or N·ΔP is above 21 codes. A refused request sets ``refused``, clears
``done`` and moves nothing. A request written during a burst waits until the
burst has ended, and the next update takes it. Once taken, a burst runs to the
end of its stretch even if ``enable`` is cleared, so the edges always return.

While a burst is held, the frequency word is not added to the accumulator and
a change of ``phase`` is not taken into it. A phase change that is being
walked in keeps its remaining codes, and a phase written during the burst is
walked in after the stretch. A lane that tracks a frequency offset falls
behind by freq_word·(N + 2)/1024 codes, at most 17 codes with the word at its
limit, and the loop that sets its phase must take that up. The trim period's
timer and votes stop from the taking update to the stretch, so no decision
made during the burst is counted and no trim step lands in it.

4.2 Load timing
---------------

A shifter's register loads at the start of its idle window, a quarter period
after its edge, where the old and the new tap pair are both high in a
tracking update. A burst frame of ΔP codes moves that load by up to 3ΔP/4
codes, rounded, towards the new pair's falling edges, which leaves at least
12 codes at ΔP = 7 before the first tap of the pair falls, against 15 at a
tracking step of two codes. The stretch moves the load towards the new pair's
rising edges. Its latest loads, shifter 3's transitional and shifter 0's
final, land 32 − 3S/4 codes (rounded as above) after the new code's edge for
a stretch of S codes. With S at most 21 codes this is 16 codes or more, so
both taps of the new pair have risen when the register loads and the shifter
output does not glitch. The final loads of the stretch also land up to S/4
codes, rounded up, later after the old edge than in a tracking update, which
leaves at least 11 codes (27 ps at 3.2 GHz, 21 ps at 4.0 GHz) before the old
pair's first tap falls, against 16. The selector must switch within that
time, and only a transistor run of the lane can show whether it does at every
corner.

4.3 Coverage
------------

A burst and its stretch take N + 1 frames, 8(N + 1) periods, of which N are
shortened. The table below gives the coverage against the four stressed
periods in five of the operation example of the source paper, which updates
its shifters in every cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Burst
     - Stressed periods
     - Coverage
   * - source paper, four periods
     - 4 in 5
     - 80 %
   * - N = 1
     - 1 in 16
     - 6.3 %
   * - N = 4, ΔP up to 5
     - 4 in 40
     - 10 %
   * - N = 15, ΔP = 1
     - 15 in 128
     - 11.7 %

Each stressed period is ΔP codes short, up to 7 codes (17 ps at 3.2 GHz,
5.5 % of the period). A request waiting during a burst is taken in the second
update after the stretch, so bursts that follow each other stress at most N
periods in 8(N + 3).

4.4 Starting a burst
--------------------

Software writes N, ΔP and the start bit to LANE_MARGIN in one write, and waits
for LANE_STATUS's taken bit to equal LANE_MARGIN's request bit before it reads
``done`` or ``refused``. Two starts written before the first has crossed to the
lane cancel each other. A burst takes N + 2 updates, under 45 ns at 3.2 GHz,
so a read seldom catches ``busy``.

The lane controller's own ports for the mode are ``margin_request`` (a change
starts a burst), ``margin_count[3:0]`` and ``margin_delta[2:0]``, read at the
update that takes the request, and the status outputs ``margin_busy``,
``margin_taken``, ``margin_done`` and ``margin_refused``. The d_cosim wrapper
of the transistor benches (``lane_ctrl_cosim``) keeps its ports and sets a
burst with three parameters: ``MARGIN_COUNT``, ``MARGIN_DELTA`` and
``MARGIN_START``, the update (falling clock edge after reset, from 1) at which
its request rises. The controller takes the request in the next update, so
with ``MARGIN_START`` = s the burst frames are updates s + 2 to s + N + 1 and
the stretch is update s + N + 2. With ``MARGIN_START`` at 0, the default, no
burst starts.

5. Register map
===============

The registers are 32 bits wide on an APB bus with byte addresses. ``pready``
is always set. An unaligned or unmapped address, or a write to a read-only
register, answers with ``pslverr`` and changes nothing. Field bits not listed
read as 0. The registers are listed in the table below, where L is the lane
number (0 to 3).

Software takes the map from sw/kinphase_regs.hpp, which sw/regmap.py writes
from the package (``make regmap``). Icarus evaluates every constant of the
package's register map section, so derived reset values match the logic. make
test regenerates the header and fails if it differs from the committed one,
and compares the lane and DLL addresses and three reset values printed by the
compiled header against the same figures printed by the package.

.. list-table::
   :header-rows: 1
   :widths: 16 14 8 14 48

   * - Register
     - Address
     - Access
     - Reset
     - Fields
   * - ID
     - 0x00
     - R
     - 0x4B500001
     - identification
   * - DLL_CTRL
     - 0x04
     - RW
     - 0x00002460
     - [0] enable, [1] override_en, [3:2] override_band, [7:4] window_log2,
       [11:8] preset_cycles, [13:12] release_cycles
   * - DLL_PUMP
     - 0x08
     - RW
     - 0x0000001B
     - [7:0] pump_by_band, band b in [2b+1:2b]
   * - DLL_STATUS
     - 0x0C
     - R
     - 0x00003008
     - [0] locked, [1] loss, [2] cal_fail, [3] preset, [4] arm, [5] bias_en,
       [9:8] band, [13:12] pump, [23:16] restarts
   * - LANE_CTRL
     - 0x10 + 0x10·L
     - RW
     - 0x00000000
     - [0] enable, [1] trim_en, [2] every, [14:8] phase
   * - LANE_FREQ
     - 0x14 + 0x10·L
     - RW
     - 0x00000000
     - [15:0] freq_word, signed, 1/1024 code an update, from −1024 to 1024
   * - LANE_STATUS
     - 0x18 + 0x10·L
     - R
     - 0x00000000
     - [5:0] trim02, [13:8] trim13, both signed, in half codes,
       [16] busy, [17] taken, [18] done, [19] refused
   * - LANE_CODE
     - 0x1C + 0x10·L
     - R
     - 0x60402000
     - [8k+6:8k] final code of shifter k
   * - LANE_MARGIN
     - 0x50 + 0x04·L
     - RW
     - 0x00000000
     - [3:0] count (N), [10:8] delta (ΔP, codes), [16] start (write 1, reads
       0), [17] request (read-only, toggles on every start)

Two fields hold what the logic applies rather than what was written. A
``preset_cycles`` or ``release_cycles`` of 0 is stored as 1, and a frequency
word beyond ±1024 is stored as the nearer limit (a write of 0x0C00 reads back
0x0400, and one of 0xF400 reads back 0xFC00).

The reset value of DLL_PUMP gives band 0 the highest pump setting and band 3
the lowest. It is a starting point only, and software must write the settings
that hold β in range at the corner.

6. Clock crossings
==================

Configuration reaches the DLL and each lane as one word through a
toggle-qualified transfer. The word is copied to a holding register, a request
bit toggles and passes two flops into the destination, which then captures the
whole word and returns the toggle through two flops as the acknowledge. A new
word is sent only after the acknowledge, so the holding register is stable
whenever it is captured, and writes made during a transfer are sent together
once it ends. A lane's word holds the fields of LANE_CTRL, the frequency
word and the count, delta and request bit of LANE_MARGIN, so a burst's N and
ΔP reach the lane with its request. Status comes back by the same transfer in the other direction,
repeated whenever the status word changes. A transfer takes about three
destination cycles, and a round trip about three cycles of each clock.

For static timing, the paths from each holding register to its destination
word and into the first flop of each synchroniser are asynchronous and must be
constrained by a maximum delay of one destination cycle instead of being
timed between the clocks.

7. Verification
===============

The scripts in bench/logic run the checks listed below. Each exits non-zero
when a tool is missing, a run fails, or a check finds a fault.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Script
     - Check
     - Result
   * - lint.sh
     - Verilator 5 ``--lint-only -Wall``, Icarus 13 ``-g2012 -Wall`` and
       Yosys ``read_slang`` with ``synth`` of the top
     - clean, apart from one Yosys message that the script accepts and
       explains
   * - reset.sh
     - Icarus reset test of the top with every input known, counting output
       bits that are x or z in reset, after release, and while every
       register is read
     - unknown_outputs = 0
   * - units.sh
     - directed benches of the DLL controller (26 cases), the lane
       controller (32 cases), and the registers and crossings of the top
       (13 cases, with a reset of one domain alone). Each controller bench
       ends with a seeded random run checked against the output rules.
     - failures = 0, cases = 71

The reset test was run once by hand against a copy of the RTL with one reset
assignment deleted. With ``preset`` left without reset it counted 1 unknown
output, with the lane's final codes left without reset it counted 112, and
with the final fine bits left without reset it counted 16.

8. OpenROAD flow
================

``flow/run.sh`` (the sign-off bench ``flow``, and ``make flow``) takes
the logic through OpenROAD-flow-scripts on the asap7 platform
(``flow/config.mk``) in a folder outside the repository, keeps the routed
layout with its OpenRCX parasitics in ``build/flow/layout``, and times it at
the slow and the fast corner, one corner a session (``flow/figures.tcl``).
Detailed routing takes the pin access points that global routing's pass
left in the database (``-no_pin_access``) rather than computing them again. Each of the flow's threads holds one of the
shared ngspice slots (``bench/simulate.sh``). Synthesis to the clock tree,
fill, the reports and the timing run on one thread and one slot, and global
and detailed routing on ``FLOW_THREADS``, whose other slots the flow takes
from the queue in turn before routing and gives back after it. Sign-off
asks for four. Synthesis reads the SystemVerilog through
Yosys's built-in ``read_slang`` and maps to the slow library; the cells are
the low-threshold flavour. The constraints (``flow/kinphase.sdc``, in ps and
fF) are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Constraint
   * - ``dll_clk``
     - 2000 ps (a 4.0 GHz input divided by eight), rising edge
   * - ``lane_clk[L]``
     - 2000 ps (out_0 divided by eight); the controller and the
       configuration transfer's destination on the falling edge, the status
       transfer's source on the rising edge
   * - ``pclk``
     - 10 ns. Neither the specification nor the architecture gives the bus
       rate, so it is held at 100 MHz, a customary APB rate
   * - crossings between any two clocks
     - ``set_max_delay`` of one destination cycle with
       ``-ignore_clock_latency``, and ``set_false_path -hold`` (section 6);
       no asynchronous clock groups, which would leave the paths unbounded
   * - window comparators, sampler, duty decisions
     - asynchronous inputs into two-flop synchronisers: one cycle of the
       synchroniser's clock from the port, no hold check
   * - bus and reset inputs, DLL outputs, bus outputs
     - 20 % of their clock's period outside the block
   * - lane codes, fine bits and ``every``
     - within 500 ps of the lane clock's falling edge (architecture,
       section 2), with the tree's latency counted
   * - drive, load, derate
     - a ``BUFx2`` at each input, 1 fF on each output, 5 % early and late on
       every cell and net

The script prints ``route_violations``, ``setup_slack_ps`` and
``hold_slack_ps`` (the worst of slow and fast) and ``derate_pct``, and under
names that no row reads each corner's slack, ``logic_cells``,
``logic_cell_area_um2``, ``logic_power_mw`` (typical library, vectorless
default activity) and the run's ``flow_runtime_s`` and ``flow_cpu_s``.

The flow bench in CI's fresh clone of c083c12 gave the figures in the table
below, and `signoff run --release` on a fresh clone of 812ae71 gave the
same. There it took 17.5 minutes of wall time and 40 CPU-minutes beside the
benches, with routing on four slots, against the 30 CPU-minutes that the
architecture gives the flow (75 in CI's slower run of c083c12; design note
"Flow over its CPU budget").

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - slow
     - fast
   * - worst setup slack, ps
     - +149.34
     - +315.62
   * - worst hold slack, ps
     - +32.61
     - +15.17
   * - route violations
     - 0
     -
   * - derate read back, %
     - 5.00
     -
   * - cells, cell area, core area
     - 10,693 cells, 1,462 µm², 3,385 µm²
     -
   * - power at typical, default activity, mW
     - 5.70
     -

The default activity overstates the controllers' switching, so the power
figure is an upper bound. With 150 ps for the lane code outputs, as first
planned, every lane code output missed at slow by up to 103 ps (about 102 ps
of clock tree, 73 ps from clock to output and 44 ps through the output
inverter and buffer), so the architecture gives them 500 ps. The framed
rotator runs still apply the codes 150 ps after the controller's clock, and
their code path keeps 868 − 350 = 518 ps of margin at 4.0 GHz and ss with
the outputs at 500 ps. The flow's planted fault (``tests/faults/lane_clock_period.patch``)
constrains the lane clocks at 250 ps, and ``make flow-retime`` times the kept
layout again with the copy's SDC and fails on the negative slack.
