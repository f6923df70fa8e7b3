# kinphase

kinphase is the receive-clock macro of a four-lane serial receiver on the ASAP7 predictive FinFET kit. A delay-locked loop (DLL) takes the shared differential input clock of 2.5 to 4.0 GHz and makes eight taps spaced an eighth of a period apart. Each lane builds its four quadrature sampling phases from those taps with four 128-step phase shifters (two 8:1 tap selectors and a 16-unit interpolator each) and an edge interleaver, which lets a shifter change its code only while its edge is not in use. The lane technique follows "A 1-to-2GHz 4-Phase On-Chip Clock Generator with Timing-Margin Test Capability" (Kaeriyama, Kajita, Mizuno), section on edge interleaver operations and Figure 9.2.3.

The design is pre-layout, at 0.7 V ±5 % and 0 to 100 °C, with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on every net. The line is five starved pseudo-differential stages with cross-coupled keepers, each with a 2-bit band of switched capacitors: 6 fF on b0, 12 fF on b1, and 6 fF more that joins only when both are set, so that band 3 still reaches 2.5 GHz at ff with 0.735 V and 100 °C. Stage 0 gives the line input, so every line stage and both detector inputs see a starved stage's edge, and every stage output carries the same load.

```
 ck_p/ck_n ─► inbuf ─► stage0 ─► stage1 ─► stage2 ─► stage3 ─► stage4 ─► dummy stage
                        │ s0_n  │ │      │ │      │ │      │ │ line_out
                        │       ▼ ▼      ▼ ▼      ▼ ▼      ▼ ▼
                        │   tap buffers (8) ──► tap[0..7] ──► trunk to four lanes
                        │                                ┌─────┐ up/dn ┌────┐ vctrl ┌─────────┐
                        └── ref buffer ─────────────────►│ pfd ├──────►│ cp ├──┬───►│ replica ├─► vbn/vbp
                            line_out ── fb buffer ──────►└─────┘       └────┘ ═╧═   └─────────┘
                                                     arm ┘                  cloop │
                                                            window (four thresholds) ◄┘
   lane k:  tap[0..7] ─► shifter 0..3 (2 x 8:1 select + 16-step interpolator) ─► interleaver ─► out[0..3]
                              ▲ code registers (two loads an update)               │
                              └──── lane controller (logic, out[0]/8) ◄────────────┘
   ck_p/ck_n ─► clock receiver ─► divider by eight ─► DLL controller's clock (runs before the bias)
   sampler: taps 2 and 6 sampled on the line input ─► DLL controller (logic, input/8)
            ─► band, pump setting, preset, arm, lock and failure flags
```

## 1. Results

The table gives every specification row that is built, as `signoff run` judged it in CI's fresh clone of f14cc63 (`bash .ci/run` with an empty HOME, `signoff run signoff/kinphase.toml`, SIGNOFF OPEN, 35.8 minutes on this 8-core machine with nothing else running, 258 CPU-minutes of user time with the flow). Every figure is from the schematic unless the table says otherwise. range_low_hot and band_overlap_hot are the project's own rows, which hold range_low and band_overlap at ff with 0.735 V and 100 °C, where the fast devices run faster hot at the slow end of the lock window.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| range_low | line.f_min_ghz, GHz | at most 2.5 | 1.36 | 1.00 | 2.07 | schematic |
| range_high | line.f_max_ghz, GHz | at least 4.0 | 6.09 | 4.67 | 7.54 | schematic |
| band_overlap | line.overlap_pct, % | at least 10 | 50.8 | 30.0 | 60.5 | schematic |
| range_low_hot | line.f_min_ghz at 100 °C, GHz | at most 2.5 (ff) | | | 2.36 | schematic |
| band_overlap_hot | line.overlap_pct at 100 °C, % | at least 10 (ff) | | | 46.3 | schematic |
| static_phase_error | loop.static_error_ps, ps | at most 4 | 0.81 | 1.70 | 0.62 | schematic |
| tap_spacing | line_mc.spacing_3sigma_ps, ps (16 seeds) | at most 4 (ss) | | 8.41 (missed, listed) | | schematic |
| rotator_monotonic | rotator.min_step_ps, ps | at least 0 (ss) | | 1.75 | | schematic |
| rotator_inl | rotator.inl_ps, ps | at most 5 (ss) | | 1.22 on the second cycle at each code; 12.74 on the first edge after a load (missed, rotator_first_edge) | | schematic |
| rotator_glitch | rotator.extra_edges (sweep and framed runs) | at most 0 | 0 | 7 (missed, listed) | 0 | schematic |
| duty_low | lane_mc.duty_min_pct, % (8 seeds) | at least 48 | 48.86 | 48.45 | 49.00 | schematic |
| duty_high | lane_mc.duty_max_pct, % (8 seeds) | at most 52 | 51.07 | 51.18 | 51.05 | schematic |
| harmonic_detect | harmonic.misread | at most 0 | 0 | 0 | 0 | schematic |
| power | loop.power_mw, mW | at most 3 (tt) | 2.33 | not run | not run | schematic |
| lock_typical, lock_corners | loop.lock_error_ps, ps | at most 10 | 0.84 | 1.64 | 0.72 | schematic |
| lock_start | loop.start_error_ps, ps | at least 20 | 57.8 | 59.1 | 70.4 | schematic |
| lock_time | model.lock_time_us, us | at most 2 | 0.70 | 0.70 | 1.16 | model |
| model_lock_failures | model.lock_failures | at most 0 | 0 | 0 | 0 | model |
| model_agreement | loop.model_error_pct, % | at most 20 | 6.77 | 5.72 | 10.28 | model against schematic |
| logic_bench, logic_cases, logic_reset | logic.failures, cases, unknown_outputs | 0, at least 10, 0 | 0 (loss_of_lock counted apart as a listed miss), 22, 0 | | | logic and model |
| random_jitter | jitter.rj_rms_ps, ps rms | at most 3 | 0.73 | 1.06 | 0.65 | estimate from .noise and kick sensitivities, schematic |
| flow_violations, flow_setup, flow_hold, flow_derate | flow.route_violations, setup_slack_ps, hold_slack_ps (ps), derate_pct | 0, at least 0, at least 0, at least 5 | 0, +149.34, +15.17, 5.00 | | | routed logic at its slow and fast corners |

tap_spacing misses the limit over mismatch; the systematic spacing error and the wrap spread behind it are in signoff/pending and the design note "Delay line: wrap spacing and its spread". The divider's clock first came from a buffer on in_p alone, which skewed the input pair (18.44 ps of tap spacing and up to 6.67 ps of static error in CI) and now comes from its own receiver on ck_p and ck_n (design note "Tap spacing after the divider's clock moved"). `make mc200` gave 9.86 ps over the 197 seeds that ran, on the netlist whose divider was clocked from line_in, which loaded every stage as now. The logic bench counts its one listed miss, loss_of_lock, apart from its failures (section 2.3).

rotator_glitch misses at ss alone: the sweeps of all 128 codes read no extra edge at any corner, but the framed update at 4.0 GHz that steps every shifter down across a tap loses five edges there, because a code load a quarter period after the shifter's edge leaves the register, decoder and selector about 27 ps before the new tap rises (design note "Framed step down across a tap loses edges at 4.0 GHz and ss"). Registers clocked on their own shifter's output kept every edge at 4.0 and 2.5 GHz at ss but lost two at 3.2 GHz, so no load instant on the lane's output edges serves the whole range, and a mend needs a register clock that follows the taps or alternating selectors (same note). The duty trim moves in half codes, through a half-code delay on every interpolator loaded as code bit 7, since with whole codes both dither codes spread each output over 0.8 % and duty_low missed at ss with 47.93 % (design note "Duty trim in half codes"). The sweeps also read min_step_ps 1.83 and 1.33 and inl_ps 1.06 and 2.26 at tt and ff, where no row holds them.

The framed runs print the figures below (schematic, same run). Interval errors are against a quarter of the period's change, where the transitional load's rounding to whole codes alone gives half a code (1.2 ps at 3.2 GHz, 1.0 ps at 4.0 GHz). The code path's margin counts the controller's outputs at 150 ps after its clock.

| Figure | tt | ss | ff |
|---|---|---|---|
| 3.2 GHz, two codes up: extra_edges | 0 | 0 | 0 |
| 3.2 GHz: worst interval error, ps | 1.24 | 1.37 | 0.86 |
| 4.0 GHz, two codes down across a tap: extra_edges (of them lost) | 0 | 7 (5) | 0 |
| 4.0 GHz: worst interval error, ps | 6.29 | 0.28 (intervals beside a lost edge not judged) | 2.08 |
| code bus to first load, ps (3.2 / 4.0 GHz) | 1,141 / 876 | 1,132 / 868 | 1,146 / 880 |
| frame count setup to out1's rise, ps (3.2 / 4.0 GHz) | 50.9 / 35.3 | 41.1 / 25.5 | 56.3 / 40.7 |
| frame count hold after out0's rise, ps (3.2 / 4.0 GHz) | 19.8 / 19.9 | 26.8 / 26.9 | 15.4 / 15.6 |

The stretch rows gate nothing. The doubled-wire report is the recorded make target wire2x, not part of sign-off: make wire2x writes doc/wire2x.rst, the table of every binding row at both wire loads, with every bench run at wire = 2 at tt, ss and ff at 4096b3d (line_mc at ss alone) and the rotator at ss again at 5f47adf (named 5f47adf+local there, because the first wire2x run had rewritten doc/wire2x.rst in that tree), whose sweep decks at ss took a shunt to find their operating point (design note "Rotator sweep decks without an operating point at ss with doubled wire loads"). With the interleaver's clocked-inverter select flops the rotator's sweep at ss now holds with doubled wire loads (min_step_ps 1.17, inl_ps 2.51, against -2.71 and 9.49 before). The misses stand in signoff/pending as wire2x_ rows: tap spacing 9.87 ps at ss, the framed 4.0 GHz step down at tt and ss (extra_edges 2 and 3), and duty at ss (45.28 to 53.60 %, one seed's trim dithering across a tap boundary). Deterministic jitter while tracking 500 ppm is 4.45, 5.07 and 6.49 ps against 4 ps (model). Whole-code steps once a frame alone give 3.5 ps at 3.2 GHz, and the interpolator's nonlinearity adds the rest.

The loop and line benches also print figures that no row judges. The table below gives them from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| median per-cycle beta along the lock path (0.05 to 0.5 planned) | 0.110 | 0.099 | 0.120 |
| largest lane rise spacing error from a quarter period, ps (hold run, tt only) | 0.15 | not run | not run |
| hold run drift over its judged cycles, ps | -0.15 | not run | not run |
| line bench, worst tap spacing error at lock without mismatch, ps | 0.44 | 0.95 | 1.02 |
| line bench, vctrl drift from 0 to 100 °C at a fixed input, mV | -36.1 | -37.0 | -21.6 |

The row not listed here is rotator_interval, whose figure the rotator bench does not print yet. The framed 4.0 GHz step down across a tap, in the table above, already misses it at tt (6.29 ps) and loses edges at ss. The line bench's lock and drift runs take the band whose T/2 at 3.2 GHz lies nearest mid-window, which is band 3 at ff, so the drift at ff is band 3's. signoff/pending lists each open row and part with its reason and, where a hand run exists, its figure.

## 2. Benches

### 2.1 Loop

The loop bench (`bench/loop.sh`, sign-off bench `loop`) simulates the closed DLL and one lane on transistors in two runs at each corner. In the lock run the DLL controller (rtl/dll_ctrl.sv, compiled by Icarus and run inside ngspice through d_cosim) drives reset, bias enable, band, pump setting, preset and arm. It starts through the band override at the corner's band (band 1 at tt, 0 at ss, 2 at ff) with the product's pump table, presets vctrl to the fast end, releases and arms the detector, and its arming flop catches arm on the next reference edge. The controller's decision window is shortened to four readings and its preset to one controller cycle through its registers, so that the lock flag rises inside the run and the detector arms in cycle 29 rather than 53; the bench prints when each happened and how far vctrl stood from the rail at the preset's end (0.2 mV at tt). After a settling allowance of 5/beta_min = 50 cycles from arming, 32 cycles are judged, and lock_error_ps and static_error_ps come from those cycles alone. The taps carry the tap devices of the 32 selectors of four lanes, and lane 0 and the rest of the selectors are left out of this run, because they do not act on the loop and would double its time.

At tt, where power is held, the hold run then starts the whole deck (DLL, lane 0, lanes 1 to 3 as their selectors) from the lock run's node voltages, with the controls held at the controller's last levels, arms the detector and judges ten cycles, from which come power_mw and the lane figures. It prints its drift over the judged cycles. The hold run reads copies of the dll and lane levels in which each block's vdd pin hangs on its own net behind a 0 V source, so power is also printed by block (power_line_mw, power_detector_pump_mw and so on, which no row reads); the bench stops if the blocks differ from power_mw by more than 2 %. At ss and ff sign-off leaves it out, since no row reads its figures there (`hold=1` runs it by hand). The maximum time step is 2 ps (design note "Time step of the loop bench"), and the lock run keeps ngspice's truncation tolerance at its usual value, which ngspice otherwise lowers in any deck with an XSPICE device (design note "Co-simulated runs stepped twice as often").

Beside the lock run, the bench characterises the DLL tables alone at its corner (bench/characterise.sh with CHARACTERISE_BAND at the loop's band): the line in that band and the next slower one, with the lags taken in the band nearest T/2 mid-window as in the full tables, the detector and the pump. The window comparators and the interpolator are left out, because kpmodel step reads neither. It then starts the model from the lock run's armed state (the controller's band and pump setting, and vctrl at the arming edge) and prints model_error_pct, the largest per-cycle gap between the model's phase error and the transistors' as a share of the start error. With doubled wire loads no row reads that figure, so the comparison is not run there. The lane codes are preset to 8, 40, 72 and 104 and loaded every cycle. The model comparison uses the kpmodel that `make model` builds.

### 2.2 Line and line_mc

The line bench (`bench/line.sh`) runs the dll level's own line (stage 0 to the dummy stage with their real loads) with one chirped vctrl ramp for each band, and writes the span table from which kpmeas counts the range and the band overlap inside the lock window (0.3 to 0.7 of vdd). It also prints the tap spacings at lock, beta for every band and pump setting, and the vctrl drift between 0 and 100 °C at a fixed 3.2 GHz input beside the gap between the lock and loss windows. With wire loads other than nominal it runs only the band ramps and the first lock run, whose lag corrects the band table, and prints the band figures with one line naming the runs left out.

The line_mc bench (`bench/line_mc.sh`) runs the closed DLL with its own pump and detector at ss, every transistor with a seeded threshold offset of 15 mV/√(nfin·m), started near lock, and prints spacing_3sigma_ps over 16 seeds. `make mc200` runs 200 seeds. Its recorded run gave 9.86 ps over the 197 seeds that ran. Three seeds stopped at their first time point because ngspice found no operating point with the sampler and window latches and the detector's arm_b not yet clocked, and every run now holds those nodes while its operating point is found and starts the others from the solution without mismatch (design notes "Tap spacing over 200 seeds" and "Undriven nodes at the start of the mismatch runs"). A hand run of those three seeds at ss then ran through.

### 2.3 Model and logic

The model bench (`bench/model.sh`) characterises the line, pump, detector, window comparators and interpolator at its corner, then runs cold starts from reset over 2.5 to 4.0 GHz in both arming phases (kpmodel sweep) and tracking at ±500 ppm. The logic bench (`bench/logic.sh`) closes the Verilated logic around the model with the tables in tests/cases/model, runs 21 named cases and the four-state reset test in Icarus. Listed misses are read from bench/logic/listed_misses, each with its reason and its row in signoff/pending, and are counted apart in listed_misses, so failures counts every other failed case and any new failure fails CI. One case, loss_of_lock, misses and stays in as a listed miss: its fixed step from 3.2 to 2.5 GHz stays within band 1's reach on the tables of the current line, and loss_of_lock_past_threshold, whose step comes from the table, passes (design note "Loss-of-lock case holds lock on the current tt tables"). model/README.md and doc/logic.rst describe the model and the logic. The register map reaches software as sw/kinphase_regs.hpp, generated from the package by sw/regmap.py and checked against the package by make test.

signoff's faults check plants tests/faults/lane_step_limit.patch, a deliberate bug that lets the lane step limiter move three codes in an update, in a copy of the project and runs `make logic-check` (the logic bench, failing on any failed case) there and on a clean copy; the patched copy fails with word_limit_phase_and_trim reading a largest move of 3 codes. tests/faults/sampler_clock.patch clocks the sampler's replica tap buffer from in_n in place of in_p, and `make harmonic-check` (the harmonic bench at ss, tt and ff, failing on any misread) reads 18 misreads at ss on the patched copy and none on the clean one (both faults 97 s in signoff run --only faults by hand). tests/faults/line_band_cap.patch draws the stage capacitors switched by b1 at 6 fF in place of 12 fF, which leaves band 3 with 18 fF in place of 24, and signoff reruns range_low_hot on the patched copy: the line bench at ff and 100 °C reads f_min_ghz 2.72 against 2.5 there (in CI's fresh clone of f14cc63, 214 CPU s), against 2.36 on the clean line. tests/faults/lane_clock_period.patch constrains the lane clocks at 250 ps, the period of out_0 at 4.0 GHz, in place of out_0 divided by eight, and `make flow-retime` times the routed layout that the flow bench kept in build/flow/layout again with the copy's SDC: the patched copy reads a setup slack of −1,456.84 ps and the clean one none below 0 (20 s each by hand).

### 2.4 Rotator and lane_mc

The rotator bench (`bench/rotator.sh`) holds the DLL in lock on static controls at the corner's band, with vctrl from a DLL-only pre-run, and runs the whole lane with its registers loading every cycle. The four shifters step a code a cycle in parallel, shifter k from 32k to 32k + 32, so the outputs stay in quadrature while every code from 0 to 127 is stepped by one of them, the wrap from 127 to 0 included. The boundary codes, read by two shifters, join the four segments into one 128-code curve, from which kpmeas prints min_step_ps, inl_ps (after the best constant offset), the code step, the worst DNL and extra_edges. Each segment's last code is judged on its second cycle at that code. The same curve read with every code on its first edge after its load is printed under first_edge_ names, which no row reads, because the first edge after a load that moves the tap pair comes late (pending row rotator_first_edge, design note "Code loads that land while the next edge's taps rise"). The sweep runs in two parts (four at ff) so that no run is longer than 15 minutes, at every corner; rotator_monotonic and rotator_inl are held at ss and rotator_glitch at every corner.

Beside the sweep, two framed runs (`bench/rotator_frame.sh`) drive the whole lane from exact bench taps through the tap buffers and trunk, with the lane controller (rtl/lane_ctrl.sv through d_cosim) clocked on the frame count's falling q2, its outputs 150 ps after the clock. Each starts from an unpowered lane, as at power-up, and moves every shifter by two codes in one update with transitional and final loads: up at 3.2 GHz and down at 4.0 GHz, where every shifter crosses a tap. kpmeas frame prints extra_edges (a lost edge counted among them and in missing_edges), the largest error of each interval of the period against a quarter of the period's change, and the margins of both load paths (code_margin_ps from the bus to the first load, frame_setup_ps and frame_hold_ps of the frame count). The bench's extra_edges is the worst of the sweep and both framed runs. At ss the 4.0 GHz step down loses edges (design note "Framed step down across a tap loses edges at 4.0 GHz and ss"), and rotator_glitch stays pending there.

The lane_mc bench (`bench/lane_mc.sh`) runs the four shifters, the interleaver, the frame divider and both duty comparators from exact bench taps through the tap buffers and trunk, with seeded mismatch on the path and comparators. It trims each pair in half codes by the lane controller's rule from the comparators' decisions alone, and prints duty_min_pct, duty_max_pct, the pair sums and the trims over 8 seeds, both dither trims counted. Each run restarts from the end of the run before it, with its nodes held by pin sources that let go at the first time step, in place of .ic lines, whose operating point cost more than half of every run (design note "lane_mc runs spending most of their CPU on the restart"). Each run's judged period starts midway between two output edges, placed from the nominal run's last out0 rise, since a period that began on out1's rise at ss counted two rises on some seeds (design note "lane_mc periods that began on an edge"). `make lane-mc200` runs 200 seeds at ss. Its recorded run at 55a1c36, with the half-code trim, gave duty_min_pct 49.07 and duty_max_pct 51.05 with every seed run, against 48.42 and 51.69 with the whole-code trim at 958222a (design note "Lane duty over 200 seeds"). `mc_list=15,36` (SIGNOFF_MC_LIST) repeats chosen seeds by hand.

The lane controller's margin-test mode runs a burst of N periods each dP codes short and one stretch of N·dP codes that returns every edge ("kinphase logic", section 4). `make margin-run` runs a burst of four periods two codes short on the framed lane deck at tt (bench/margin.sh): extra_edges 0, burst periods −3.01 (the first, followed by +0.92), −2.01, −1.98 and −2.10 codes, and the stretch +8.15 codes, every interval within 3.92 ps of a quarter of its period's change (schematic, 682 CPU s; design note "Margin-test burst on the transistor lane"). The first burst period's extra code is the first-edge lateness of pending row rotator_first_edge. The model's burst case (kpmodel margin on the tt tables) gives four periods 2.22, 1.99, 2.02 and 1.99 codes short and a stretch of 8.23 codes.

### 2.5 Sampler and duty comparator

The harmonic bench (`bench/harmonic.sh`) runs the sampler with its replica tap buffer, the tap buffers of taps 2 and 6 and their trunk at 4.0 GHz, with spans of T/2 and 3T/2 from sources that carry a starved stage's edge (85 ps ramps, about 50 ps from 20 to 80 %), and counts wrong readings of q2 and q6 (misread). A second deck moves taps 2 and 6 a picosecond a cycle towards the sampling edge and prints the setup and hold margins.

Each lane output pair has a duty comparator (lane_duty): two-pole RC filters of out_k and out_(k+2), a 384-fin pmos preamplifier and a sense amplifier clocked on the rising edge of the frame count's q[2]. dec is 1 when out_k's duty is the higher. The duty bench (`bench/duty.sh`) checks its decisions at 0.5 % of duty either side at 3.2 GHz, its offset over 8 seeds, the ripple at the sampling edge at 2.5 and 3.2 GHz, and how the filters follow a one-code trim step.

### 2.6 Flow

The flow (`flow/run.sh`, sign-off bench `flow`, and `make flow`) runs OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow) on the asap7 platform with flow/config.mk, from Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang) on rtl/kinphase_logic.sv and the other rtl files to the routed and filled layout, in a folder that mktemp makes under $TMPDIR. It copies the reports it parses into $SIGNOFF_DIR (build/flow by hand) and keeps the routed layout, its OpenRCX parasitics and its GDS in build/flow/layout. Synthesis maps to the slow library (CORNER = WC), repair runs at both corners (CORNERS = slow fast, from the platform's WC and BC NLDM lists), the stock CTS repair is skipped and flow/post_cts.tcl reads the SDC again once the tree is built and repairs setup and hold, and the cells are the low-threshold library (ASAP7_USE_VT = LVT). Detailed routing takes the pin access points that global routing's pass left in the database (-no_pin_access in DETAILED_ROUTE_ARGS) rather than computing them again. The routed layout is then timed with OpenRCX parasitics one corner a session (flow/figures.tcl). flow/kinphase.sdc, in ps and fF, holds dll_clk and each lane_clk[L] at 2000 ps (a 4.0 GHz input divided by eight; the lane controllers on the falling edge) and pclk at 10 ns: neither the specification nor the architecture gives the bus rate, so pclk is held at 100 MHz, a customary APB rate. Every path between clocks passes a toggle-qualified transfer or a two-flop synchroniser and is bounded by set_max_delay of one destination cycle with -ignore_clock_latency and set_false_path -hold, rather than cut by asynchronous clock groups, which would leave no bound; the comparator, sampler and duty inputs are bounded the same way. The lane codes must settle within 500 ps of the lane clock's falling edge (architecture, section 2), and a derate of 5 % early and late applies to every cell and net. The bench prints route_violations, setup_slack_ps and hold_slack_ps (the worst of slow and fast), derate_pct, and beside them each corner's slack, logic_cells, logic_cell_area_um2, logic_power_mw (typical library, vectorless default activity, clocks at a 4.0 GHz input), flow_runtime_s and flow_cpu_s; a flow failure, a missing report or an unread figure ends it non-zero. The flow's `make lvs` fails as installed and is not run. Each of its threads holds one of the shared ngspice slots: synthesis to the clock tree, fill, the reports and the timing run on one, and global and detailed routing on FLOW_THREADS (default 2; sign-off asks for four), whose other slots it takes from the queue before routing and gives back after it. FLOW_KEEP=1 keeps its work folder. `flow/run.sh retime` (`make flow-retime`) times the kept layout again with the tree's SDC.

In CI's fresh clone of c083c12 the flow gave route_violations 0, setup_slack_ps +149.34 at slow (+315.62 at fast), hold_slack_ps +15.17 at fast (+32.61 at slow) and derate_pct 5.00, with 10,693 cells of 1,462 µm² in a 3,385 µm² core drawing 5.70 mW at typical with OpenSTA's default activity, which overstates the controllers' switching. In `signoff run --release` on a fresh clone of 812ae71 it gave the same figures in 17.5 minutes and 40 CPU-minutes beside the benches, with routing on four slots, against the 30 CPU-minutes that the architecture gives the flow (75 in CI's slower run of c083c12, on eight threads alone): detailed routing's first two passes over the block take about 12 CPU-minutes each on a quiet machine (design note "Flow over its CPU budget"). With 150 ps for the lane code outputs, as first planned, every code output missed setup at slow by up to 103 ps (design note "Lane code outputs later than 150 ps in the routed logic"). The framed rotator runs still apply the codes 150 ps after the controller's clock; their code path keeps 518 ps of margin at 4.0 GHz and ss with the outputs at 500 ps.

### 2.7 Random jitter

The jitter bench (`bench/jitter.sh`) estimates the random jitter of out0's rising edge at code 72 and 3.2 GHz over 1 MHz to 1.6 GHz, with the input clock's jitter excluded. Each class of node on the path (a line stage, the tap buffer, selector and interpolator, the interleaver) is kicked with 20 small charges, one a cycle and stepped across the cycle, on the smallest deck that holds its edge, and `kpmeas isf` turns the moved edges into its sensitivity. .noise at each node's bias point (the default solver) gives each source's current, `kpmeas node-noise` takes the node's own devices, and `kpmeas noise` sums every source with the loop's high-pass on the line's own noise and prints rj_rms_ps and the five largest contributors. The lock point and the loop bandwidth are constants of the bench from the model tables and the loop bench's β (design note "Random jitter estimate from kick sensitivities and device noise"). In CI's fresh clone of f14cc63 it read 0.73, 1.06 and 0.65 ps at tt, ss and ff in 234 to 241 CPU s a corner, and by hand at 3e4e6ab 1.21 ps at ss with doubled wire loads.

## 3. Set-up and use

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, CMake and a C++17 compiler, Verilator 5 and Icarus Verilog 13, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passes CI with every open item listed in `signoff/pending`.

Two commands do all the set-up on a fresh clone beside `../shared`:

| Command | What it does |
|---|---|
| `make loop` | Builds the measurement code and runs the loop bench at typical through `signoff sim`, printing its figures, the rows it feeds and its sources (schematic, and the model for model_error_pct). It takes 15 minutes on this 8-core machine and about 15 CPU-minutes (lock run 387 s, hold probe 91 s, hold run 274 s, DLL tables about 160 s), against 21 minutes and about 60 CPU-minutes before the doubled-wire rows left sign-off and the lock run's preset was shortened; the lock run now has 26,973 time points, against 32,533. |
| `make check` | Builds, runs the unit tests of the measurement code, the model and the register map header and runs `signoff run` on `signoff/kinphase.toml`. This is the test command of CI. |

Other targets are listed in the table below. Every bench prints its run folder and its source.

| Target | What it runs |
|---|---|
| `make bench BENCH=name CORNER=tt` | one bench by hand (line, line_mc, model, rotator, lane_mc, harmonic, duty, pump, pfd, window, lane, sampler, div8, interp), on the leaf files of spice/ |
| `make start-flip` | the loop start with ck_p and ck_n swapped |
| `make logic` | the logic bench |
| `make flow` | the logic's OpenROAD flow and its figures (section 2.6), in a folder under $TMPDIR, reports and the routed layout in build/flow |
| `make flow-retime` | the kept routed layout timed again with the tree's SDC (the test of the flow's planted fault) |
| `make lint` | Verilator, Icarus and Yosys lint of the RTL, and its directed testbenches |
| `make regmap` | writes sw/kinphase_regs.hpp, the C++ register map, again from the package (sw/regmap.py); make test fails while the committed header differs from the package |
| `make mc200` | line_mc with 200 seeds at ss |
| `make lane-mc200` | lane_mc with 200 seeds at ss |
| `make plots` | the datasheet's plots: the tuning curves, doc/plots/tuning.png, from the line bench tables of PLOT_RUN (default: the last `make signoff` in this tree), the lock transient, doc/plots/lock.png, from the loop bench's run folder LOCK_RUN (default: build/run/loop-tt, from `bench/run.sh loop tt`), and the routed logic, doc/plots/layout.png, from the layout that the last flow run kept (KLayout through $PYTHON_EXE) |
| `make margin-run` | a margin-test burst of four periods two codes short and its stretch on the transistor lane at CORNER (default tt) |
| `make crossings` | each block's hand bench and the line bench at the five corner crossings (ss at 0 °C; ff at 100 °C with 0.665 V and with 0.735 V; ss with passives 0.8; ff with passives 1.2), CROSSING_JOBS at once (default 2), into doc/crossings.rst. About 4,800 CPU s; it ends non-zero while a figure misses |
| `make wire2x` | every bench with corners at doubled wire loads at tt, ss and ff, all at once with every ngspice run in one of the machine's shared slots, and the table of every binding row at both wire loads in doc/wire2x.rst; the wire = 1 figures come from the last `make signoff` (or WIRE2X_WIRE1) |
| `make tolerances` | the Newton tolerance study: each of TOLERANCE_RUNS (bench:corner) at the defaults and two relaxed settings, into build/tolerances/table.md (design note "Time step of the loop bench"); about 10,000 CPU s for the default list |
| `make model-tables` | regenerates tests/cases/model from the model bench's characterisation at tt, ss and ff |

`signoff sim signoff/kinphase.toml BENCH --corner tt` runs one bench through signoff's own netlist and header.

Every ngspice run of every bench takes one of as many slots as the machine has cores (bench/simulate.sh, a lock file each under /tmp), so benches, make targets and hand runs started together never put two runs on one core. A waiting run takes the next free slot in order of its bench's SIMULATE_PRIORITY, the CPU seconds of the bench's longest chain of runs, which signoff/kinphase.toml sets for each bench. Each bench's Newton tolerances are the one `tolerances` line near its top, chosen by the study in the design note "Time step of the loop bench".

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the level files dll, lane_shifter, lane and kinphase that include them |
| bench/ | command benches (bash scripts that write ngspice decks), the hand-run helpers, the logic's testbenches (bench/logic) and the d_cosim plumbing of the loop bench (bench/cosim) |
| rtl/ | SystemVerilog logic: package, DLL controller, lane controller, register block and top |
| model/ | event-driven C++ model around the Verilated logic, with its unit tests |
| tools/ | C++ measurement code (kpmeas) with its unit tests |
| flow/ | the logic's ORFS configuration (config.mk, kinphase.sdc, post_cts.tcl), its timing script and flow/run.sh |
| sw/ | the C++ register map header kinphase_regs.hpp, generated from the package by sw/regmap.py, and its tests against the package |
| signoff/ | the sign-off configuration, the copied specification limits and the pending list |
| doc/ | datasheet, design review table, logic description, doubled-wire and crossing reports and design notes |
| tests/ | cases/: test inputs written here, the model's characterised tables among them |

signoff/pending lists every open item with its reason.
