# kpmodel

## 1. Design

kpmodel is the event-driven model of the kinphase DLL and lanes, wrapped around the Verilated logic (kinphase_logic). It steps the input clock one period at a time. Each line input edge launches a line_out edge after span(band, bias), and in_n follows half a period after the line input. The bias of the replica and the stages follows vctrl through one pole, and an edge takes the bias at its own middle (launch plus half the span), where the line bench reads vctrl. The pole's time constant is measured by the line bench from the spans' approach after two steps of vctrl. The detector is a reset-type three-state machine behind an arming flop clocked by in_n, so the in_n edge that arms it is never compared. Its offset shifts the line_out edge, and its reset pulse is added to both outputs, so a cycle moves vctrl by (Icp_up·t_up − Icp_dn·t_dn)/C(vctrl), where C is the loop capacitor plus the load that the pump's pulses see on vctrl. While preset is high, vctrl is held at vdd and the pump is ignored.

The logic sees the model through its own ports. The DLL controller is clocked at the input divided by eight and reads the window comparators one logic cycle late, because they decide on the same clock. The sampler reading of taps 2 and 6 comes from the span against the period (0 and 1 for any span below T, 1 and 0 at 3T/2). Each running lane counts its out_0 edges, and q[2] of the count is the lane clock. Shifter k loads the transitional code at out_(k+1) in frame cycle 4 and the final code in cycle 5. Shifter edges come from the taps (tap k at k·span/4, taps 5 to 7 and 0 half a period later) and the interpolator table, and a shifter whose fine bit is set (fine_t with the transitional code, fine_f with the final one) fires period/256, half a code, later. The register bus runs on a 100 MHz pclk, and the register map is read from the package through Verilator's public parameters.

## 2. Tables

Each corner is a folder of eight whitespace tables. The first line of a table holds its column names and may carry a note after `#`. A missing file, a wrong header, a short row, a garbled number, an index out of range or a vctrl column that does not rise stops the model with the file and line. The table below lists the files.

| File | Columns | Contents |
|---|---|---|
| span.tsv | band vctrl_v span_s | line span, stage 0 to stage 4, interpolated in vctrl |
| pump.tsv | setting vctrl_v i_up_a i_dn_a | pump currents for each of the four settings |
| load.tsv | vctrl_v c_f | load on vctrl beyond the loop capacitor, as the pump's pulses see it |
| detector.tsv | offset_s reset_s | detector offset on line_out, reset pulse |
| window.tsv | low high lock_low lock_high | comparator thresholds as fractions of vdd |
| interp.tsv | code delay_s | interpolator edge for codes 0 to 16 of one tap spacing |
| loop.tsv | cloop_f vdd_v | loop capacitor and supply |
| bias.tsv | lag_s | time constant of the bias behind vctrl |

`bash bench/characterise.sh` writes the eight tables of the corner that it runs at, from block benches on the schematic, each in its own folder under the run folder and at most three ngspice at once. It runs its sub-benches with SIGNOFF_TABLES=1, under which the line, pump and pfd benches leave out every run that no table reads and the interpolator bench takes a 2 ps time step. The table below gives the source of each table.

| File | Bench | Conversion |
|---|---|---|
| span.tsv | bench/line.sh | copied, from 0.25 of vdd up to a row held at vdd |
| pump.tsv | bench/pump.sh | copied, from 0.2 to 0.99 of vdd |
| load.tsv | bench/pump.sh | dn pulses of 20 and 50 ps at setting 3 into the dll level's vctrl load: the DC current times 30 ps over the difference of their steps, less the loop capacitor |
| detector.tsv | bench/pfd.sh | zero-charge phase at setting 1, less the pump table's mismatch term at setting 1 and vdd/2 times the reset pulse, and the mean of the up and dn reset pulses |
| window.tsv | bench/window.sh | the four trip points over vdd |
| interp.tsv | bench/interp.sh | one shifter at 3.2 GHz, codes 0 to 16, each held two cycles |
| loop.tsv | none | 100 fF times cscale, and the corner supply |
| bias.tsv | bench/line.sh | bias_lag_ps, the mean time constant of a step down and a step up of 0.03 of vdd in the lock band at 3.2 GHz |

In the tables mode each of the line bench's ramps runs from 0.25 of vdd to vdd over the same cycles, and vctrl is then held at vdd until the bias has settled, so that the span table reaches the preset vctrl. Its lock run goes on with the two vctrl steps that give the time constant. The ramp lag is not used for it, because it also holds the offset between the chirped ramp's spans and the held run's (at ff it is negative). The line bench's sign-off figures come from runs without the mode. The pump bench runs its DC sweep up to vdd and the two load runs, and the pfd bench runs the offsets from -10 to 10 ps without the arming deck. The 2 ps step of the interpolator bench moves every code's edge by under 0.1 ps at ff, and dj_pp_ps by 0.07 ps.

With CHARACTERISE_BAND set to one band, the script writes the DLL tables alone: span.tsv of that band, pump.tsv, load.tsv, detector.tsv, loop.tsv and bias.tsv. The window and interpolator benches are not run. The line bench ramps that band and the next slower one (band 2 with band 3), and takes its lock run and both lags in whichever of the two is nearest T/2 mid-window, as for the full tables, so that the band's table and the bias lag equal those of the full characterisation.

The model adds the pump's mismatch times the reset pulse to every cycle's charge, so that term is taken out of the detector's measured zero-charge phase to avoid counting it twice. Any sub-bench that fails, or a figure or table that is missing, stops the script. The tables in tests/cases/model/{tt,ss,ff} are written by `make model-tables`, which runs the model bench at each corner and copies the tables of its run, and each table's header line names that command.

## 3. Commands

The model is built by CMake into build/model (`cmake -S model -B build/model && cmake --build build/model -j 1`), and `ctest --test-dir build/model` runs its unit tests. Every figure is printed as `name = number`. The table below lists the commands.

| Command | Figures |
|---|---|
| `kpmodel lock --tables DIR --freq GHZ --phase 0\|1` | locked, lock_time_us, band, vctrl_v, inside_lock_window, harmonic, held, cal_fail |
| `kpmodel sweep --tables DIR` | lock_time_us (worst), lock_failures, over 2.5 to 4.0 GHz in both arming phases |
| `kpmodel dj --tables DIR [--freq GHZ --ppm PPM]` | dj_pp_ps of out_0 while tracking (500 ppm at 3.2 GHz by default) |
| `kpmodel step --tables DIR --freq GHZ --band B --pump P --vctrl V [--arm-cycle N --errors FILE]` | error_ps for each cycle from a preset state, first_compared_cycle, settled_error_ps, beta_median, vctrl_end_v, bias_lag_ps |
| `kpmodel margin --tables DIR [--freq GHZ --count N --delta D]` | a table of out_0's periods and their four quarters from a frame before a margin burst to a frame after its stretch (N = 4 and ΔP = 2 codes at 3.2 GHz by default), then margin_short_periods, margin_stretch_periods, margin_other_periods, margin_frame_apart, margin_interval_misses, margin_worst_interval_error_ps, margin_return_codes, margin_return_error_ps, margin_status_high (LANE_STATUS[31:16]), margin_stressed_periods and margin_periods |
| `kpmodel bench --tables DIR --misses FILE` | the logic bench cases, failures, cases, listed_misses, listed_misses_passed |

Arming phase 0 lets arm reach the detector's flop a tenth of a period after the line input, before in_n, and phase 1 seven tenths after it. The sweep takes both ends, an even grid of sixteen inputs, and every band edge inside the range (the inputs at which a band's span is T/2 at one of the four thresholds, and 0.3 % either side). A run counts as a failure when it does not lock within 10 us, locks on a harmonic, locks outside the lock window, or drops lock within the two windows after it. The step command runs the loop alone with arm rising in cycle 5, or in the arming cycle given, as the transistor lock run starts. Its vctrl may be the one measured at the controller's preset, so a start up to 5 % of vdd past either rail is clamped to the rail, and one further out is refused. Its first compared edge is the first line edge after the in_n edge that arms the detector, and `--errors` writes the errors from that edge on as a table (columns edge and error_s) for `kpmeas compare`. The step command reads the DLL tables alone and runs on a full folder as well. Every other command needs the full tables, and on a folder that lacks window.tsv, interp.tsv or any band of span.tsv it names what is missing and stops.

## 4. Model bench and comparison

`bash bench/model.sh` builds kpmodel in its run folder with one job, characterises the corner it runs at, and runs `kpmodel sweep` and `kpmodel dj` at +500 and -500 ppm on those tables. It prints lock_time_us (the worst of the sweep), lock_failures, dj_pp_ps (the worse of the two offsets), the table folder and its source. Without lock at 3.2 GHz no jitter is printed, so the dj_tracking row fails on its missing figure while the lock rows are still judged. A failed build, sub-bench or sweep stops the bench.

The loop bench (bench/loop.sh) characterises the DLL tables alone in the loop's band beside its lock run, two ngspice at a time, and starts `kpmodel step` from the lock run's preset state: its band, pump setting and starting vctrl, and the cycle whose reference edge armed the detector (armed_n falling). `kpmeas compare` then takes the largest gap between the model's phase error and the lock run's over every compared edge from each side's first one to the end of the lock run, as a share of the lock run's start error, and prints it as model_error_pct.

## 5. Logic bench

`bash bench/logic.sh` builds the model and the Verilated logic from source with one compile job, runs the cases on the tables in tests/cases/model, and then runs the Icarus reset test (bench/logic/reset.sh), passing on its unknown_outputs. It exits non-zero if anything cannot be built or run. Its logs are written to build/logic, or to $SIGNOFF_DIR when that is set. The table below lists the cases, all at 3.2 GHz and tt unless stated.

| Case | Passes when |
|---|---|
| cold_start_arm_before_ref, cold_start_arm_after_ref | lock is held inside the lock window within 2 us, and every arming saw line_out first |
| lock_past_slow_threshold | an input 1 % below band 0's slow-threshold lock is stepped up and locks in band 1 |
| ff_2g5_from_band0 | ff at 2.5 GHz locks from band 0 without cal_fail |
| harmonic_forces_restart | a window of wrong sampler readings drops lock, sets loss, counts one restart, and lock returns |
| cal_fail_below_every_band | tt at 1.2 GHz sets cal_fail, never locks, and holds band and preset for four windows |
| cal_fail_above_every_band | the same at ss and 5.0 GHz |
| loss_of_lock | a step to 2.5 GHz drops lock, sets loss, and the search locks again in a higher band with loss still set |
| override_band | the override starts ff at band 2 and it locks there |
| phase_step_0, phase_step_1, phase_step_2 | a static phase change moves out_0 by 0, 1 or 2 codes in one update, with every interval of the transitional period less than one code from dP/4 and every shifter k within half a code of k·dP/4 |
| tracking_plus_500ppm, tracking_minus_500ppm | the phase advances 524/1024 codes an update, steps stay within 2 codes, and every update passes the interval check |
| duty_trim | with shifter 2 late by 5 ps and shifter 3 early by 4 ps, trim moves them back (trim02 below 0 and trim13 above 0, in half codes) and leaves each pair within half a code (period/256) of half a period |
| register_access | identity, reset values, write and read back, refused writes and addresses, and status after enable |
| short_preset, short_preset_and_release | with DLL_CTRL's preset at one cycle and the release at two (then one), every preset and release from enable to lock lasts exactly its length in input cycles, arm rises only after the release, DLL_CTRL reads back as written, and the loop locks with every arming seeing line_out first |
| freq_word_limit | words of +3 and -3 codes an update read back as +1 and -1 code (0x0400 and 0xFC00), the lane advances 256 codes in 256 updates with +3 codes written, and none in the 256 updates after the word returns to zero |
| word_limit_phase_and_trim | with two codes an update written (one applied), two phase writes of 63 codes each, and trim asking to move shifter 2 with the step and shifter 3 against it: no shifter moves by more than two codes in an update, both writes are paid in full, shifter 2's code takes no trim carry while the step is at the limit (a step of its fine bit alone may go through) over at least one trim period, shifter 3's carries against the step go through, and shifter 2's code is trimmed once the step leaves the limit |
| margin_burst | a burst of N = 4 periods ΔP = 2 codes short, started through LANE_MARGIN on lane 0, gives exactly four periods two codes short, a frame apart, and one stretch period eight codes long, with no other period moved, every quarter of each inside the tracking path's rounding (the interval check of the phase steps), LANE_STATUS showing the request taken and done, and every shifter edge of the frame after the stretch on its code and within 0.01 ps of its timing before the burst, whole periods later. The case prints each period of out_0 from a frame before the burst to a frame after the stretch, with its four quarters in ps and codes |

The short preset cases check the sequencer's lengths alone. The model holds vctrl at vdd for as long as preset is high, so they cannot show whether a preset of one cycle takes vctrl to the rail on transistors.

A listed miss is a case that is known to fail and stays in as written. bench/logic/listed_misses holds one line for each, with the case, the key of its row in signoff/pending and the reason, under the header line `case row reason`. The bench stops before any case runs when the list is missing or garbled, names no case of the bench, or names a pending row that signoff/pending lacks. A listed miss that fails is printed as "listed miss" and counted in listed_misses, never in failures, and failures counts every other failed case and every case that could not run, so a new failure fails the logic_bench row while the listed miss stands in the pending list. A listed miss that passes is printed as "pass, listed as a miss", counted in listed_misses_passed, and reported as out of date, so that its entry and its pending row can be removed. It is not counted as a failure. The listed misses are given in the table below.

| Case | Pending row | Reason |
|---|---|---|
| loss_of_lock | logic_loss_of_lock | the step to 2.5 GHz lands inside band 1's loss window on the current tt tables, so the loop holds lock (design note "Loss-of-lock case holds lock on the current tt tables") |

## 6. Results

The table below gives the model bench's figures (`bench/run.sh model CORNER`, run by `make model-tables`), each on the tables that it characterised from the current schematic in the same run. These are the tables now in tests/cases/model.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us, worst of the sweep | 0.967 | 0.727 | 1.207 |
| lock_failures | 0 of 74 runs | 0 of 62 runs | 0 of 56 runs |
| dj_pp_ps, worse of +500 and -500 ppm at 3.2 GHz | 4.42 | 5.05 | 6.43 |
| bias lag, ps | 220.6 | 270.5 | 209.3 |
| load on vctrl at 0.5 of vdd, fF | 7.8 | 4.4, held from 0.70 of vdd | 8.4 |
| vctrl range of the load table, of vdd | 0.50 to 0.95 | 0.70 to 0.95 | 0.25 to 0.90 |
| beta_median from the loop bench's preset state (band 1, 0, 2 at setting 3, 0.8 of vdd) | 0.275 | 0.199 | 0.477 |

The loop bench's comparison was repeated on these tables against one lock run a corner on the current schematic: the loop bench's own run at ff, and at tt and ss its lock deck run alone with the corner's band (1 and 0) and setting 3. The table below gives model_error_pct (limit 20) for the loop bench's start at 0.8 of vdd and for a start at the vctrl measured at arming (0.601, 0.559 and 0.6545 V), which the lock run reaches within 0.3 ns of its start.

| Model | tt, 0.8 of vdd | tt, measured | ss, 0.8 of vdd | ss, measured | ff, 0.8 of vdd | ff, measured |
|---|---|---|---|---|---|---|
| no lag, no load | 21.45 | 11.88 | 13.43 | 7.39 | 37.34 | 24.11 |
| lag alone | 21.40 | 12.86 | 13.22 | 7.87 | 37.43 | 27.12 |
| load alone | 17.65 | 7.62 | 11.11 | 4.88 | 30.54 | 16.37 |
| lag and load | 16.47 | 7.57 | 10.42 | 5.16 | 29.58 | 16.54 |

The load does most of the work, and the lag brings the first compared edges into line without lowering the largest gap much. The ff miss at 0.8 of vdd and its remaining cause are described in the design note "Model settles faster than the transistors at ff". The loop bench now starts the model from the vctrl measured at the controller's arming edge, where the row is met at every corner.

The tables in tests/cases/model were characterised by `make model-tables` (each corner's model bench run through bench/run.sh, the three corners at once) on the netlist whose divider takes its clock from its own receiver on the input pins. On these tables the logic bench passes 21 of its 22 cases and prints failures = 0 and listed_misses = 1. loss_of_lock is the listed miss, because band 1 at tt now reaches 2.5 GHz inside the loss window (design note "Loss-of-lock case holds lock on the current tt tables"), and loss_of_lock_past_threshold, which takes its step from band 1's span at the loss threshold, passes. The tracking jitter is covered by the design note "Tracking jitter above 4 ps".

The margin_burst case gives the periods of out_0 below (model, tt tables, 3.2 GHz), one row a frame. The periods between them are 312.50 ps with quarters of 32 codes. A code is 2.44 ps, so a period two codes short is 307.62 ps and one eight codes long 332.03 ps. The rest comes from the interpolator table, because every frame of the burst puts the shifters on other codes.

| Period | out_0, ps | Codes | Quarters, ps | Quarters, codes |
|---|---|---|---|---|
| frame before the burst | 312.50 | 0 | 78.33, 77.92, 78.33, 77.92 | 32, 32, 32, 32 |
| burst frame 1 | 307.07 | −2 | 78.33, 74.89, 78.33, 75.52 | 32, 31, 32, 31 |
| burst frame 2 | 307.65 | −2 | 78.33, 75.50, 78.33, 75.49 | 32, 31, 32, 31 |
| burst frame 3 | 307.56 | −2 | 78.33, 75.48, 78.33, 75.42 | 32, 31, 32, 31 |
| burst frame 4 | 307.65 | −2 | 78.33, 75.52, 78.33, 75.48 | 32, 31, 32, 31 |
| stretch | 332.58 | +8 | 83.18, 82.87, 83.18, 83.35 | 34, 34, 34, 34 |
| frame after the stretch | 312.50 | 0 | 78.33, 77.92, 78.33, 77.92 | 32, 32, 32, 32 |

The worst quarter is 2.01 ps from a quarter of its period (burst frame 1), and the edges of the frame after the stretch lie within 0.001 ps of their timing before the burst. Four of the 40 periods of the burst and its stretch are shortened.

The characterisation costs the CPU below, in seconds of one core, from the runs of `make model-tables` on a shared machine. The full line, pump and pfd benches of the loop bench's own run at ff took 404.9, 48.8 and 69.2 s there, and its interpolator 108.5 s, 829.7 s in all.

| Sub-bench | tt | ss | ff |
|---|---|---|---|
| line | 319.1 | 348.4 | 352.6 |
| window | 186.6 | 195.1 | 205.8 |
| interp | 65.9 | 56.5 | 53.9 |
| pfd | 61.3 | 55.8 | 58.6 |
| pump | 17.5 | 17.7 | 15.6 |
| total | 650.4 | 673.5 | 686.5 |

The kpmodel build adds about 50 s, and the sweep and both jitter runs take under a second.

## 7. Limits

The model has no edge jitter, no supply or temperature drift inside a run, and no delay in the logic. The window comparators decide exactly at their thresholds, without offset or metastability. The pump acts at the end of each detector pulse with the currents at the vctrl of that moment, and the bias lag is one pole with one time constant a corner, taken in the line bench's lock band. The span table's vctrl scale is set by the ramp lag in that band, so in the other bands the table can read a few ps off the held spans (4.4 ps long in band 2 at ff near its lock point). The load table covers the vctrl that the 20 ps dn pulses pass in 16 cycles, which ends at 0.70 of vdd at ss and 0.50 at tt, and the model holds its last point below that, where the load is larger (20 fF at 0.25 of vdd at ff against 8 fF at mid-window).
