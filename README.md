# kinphase

kinphase is the receive-clock macro of a four-lane serial receiver on the ASAP7 predictive FinFET kit. A delay-locked loop (DLL) takes the shared differential input clock of 2.5 to 4.0 GHz and makes eight taps spaced an eighth of a period apart. Each lane builds its four quadrature sampling phases from those taps with four 128-step phase shifters (two 8:1 tap selectors and a 16-unit interpolator each) and an edge interleaver, which lets a shifter change its code only while its edge is not in use. The lane technique follows "A 1-to-2GHz 4-Phase On-Chip Clock Generator with Timing-Margin Test Capability" (Kaeriyama, Kajita, Mizuno), section on edge interleaver operations and Figure 9.2.3.

The design is pre-layout, at 0.7 V ±5 % and 0 to 100 °C, with ideal resistors and capacitors that spread ±20 % over corners and a stated wire load on every net.

```
 ck_p/ck_n ─► inbuf ─► stage1 ─► stage2 ─► stage3 ─► stage4 ─► dummy stage
               │  in_n    │ │      │ │      │ │      │ │ line_out
               │          ▼ ▼      ▼ ▼      ▼ ▼      ▼ ▼
               │      tap buffers (8) ──► tap[0..7] ──► trunk to four lanes
               │                                   ┌─────┐ up/dn ┌────┐ vctrl ┌─────────┐
               └──── buffer ──────────────────────►│ pfd ├──────►│ cp ├──┬───►│ replica ├─► vbn/vbp
                     line_out ── buffer ──────────►└─────┘       └────┘ ═╧═   └─────────┘
                                               arm ┘                  cloop │
                                                                    window ◄┘ (vctrl low/high)
   lane k:  tap[0..7] ─► shifter 0..3 (2 x 8:1 select + 16-step interpolator) ─► interleaver ─► out[0..3]
                              ▲ code registers (two loads an update)               │
                              └──── lane controller (logic, out[0]/8) ◄────────────┘
   sampler: taps 2 and 6 and line_out sampled by flops ─► DLL controller (logic, in_p/8)
```

## 1. Results

The table gives the figures of the loop bench (`bench/loop.sh`, the sign-off bench `loop`) as run by `signoff run` on the schematic netlists at 3.2 GHz with nominal wire loads. Section 2 describes the bench. Limits are the specification's.

| Figure | Limit | tt | ss | ff | Row |
|---|---|---|---|---|---|
| phase error at the first compared edge, ps | at least 20 | 33.2 | 47.1 | 42.1 | lock_start |
| largest phase error, last judged cycles, ps | at most 10 | 4.22 | 6.97 | 1.92 | lock_typical, lock_corners |
| static phase error, ps | at most 4 | 3.46 | 6.30 (missed) | 1.63 | static_phase_error |
| power of the DLL and one lane, trunk loaded by four lanes, mW | at most 3 (tt) | 1.83 | 1.54 | 2.27 | power |
| measured per-cycle beta, median along the lock path | 0.05 to 0.5 | 0.12 | 0.036 | 0.24 | (design review item 6) |
| lane rise spacings 0-1, 1-2, 2-3, 3-0, ps (ideal 78.1) | none yet | 72.9, 83.4, 72.9, 83.5 | 71.7, 85.0, 71.0, 84.8 | 72.4, 83.5, 72.8, 83.9 | |
| lane duty cycles, lowest and highest, % | none yet | 50.01, 50.11 | 49.95, 50.21 | 50.00, 50.09 | |

With wire loads doubled, the same bench at tt gives a static phase error of 3.71 ps and 2.30 mW (stretch rows). The measured beta at ss is below the 0.05 that the plan holds, because band 0 at ss has the lowest line gain and the pump is already at its highest setting. The loop still settles within the allowance at ss (35 cycles).

The static phase error at ss misses its limit and stands in signoff/pending with its figure. Its cause is the detector's input buffers, whose delay depends on the slope of their input edges: line_out is a starved stage's slow edge and in_n a sharp one. The lane spacings alternate by about 10 ps because the taps themselves are unevenly spaced (stage 1 is driven by the input buffer and stage 4 carries the detector and sampler loads); the lane alone, driven by evenly spaced bench taps, spaces its outputs within 0.3 ps of a quarter period (bench/lane.sh, schematic, tt, ss and ff).

Every other row of the specification is open: the line, rotator, mismatch, jitter, harmonic, model, logic and flow benches are not built yet. signoff/pending lists each with its reason and, where a hand run exists, its figure.

## 2. Loop bench

The loop bench simulates the closed DLL and one lane on transistors in two runs at each corner. The lock run presets the band for the corner (band 1 at tt, 0 at ss, 2 at ff) and vctrl at the fast end of the control window (0.8 of vdd), which puts the line 33 to 47 ps early. The detector stays idle until arm rises and its arming flop catches it on in_n. After a settling allowance of 5/beta_min = 50 cycles, 32 cycles are judged. The taps carry the 32 selectors of four lanes in this run, which is the whole trunk load, but lane 0's interpolators, code registers, interleaver and divider are left out because they do not act on the loop and would double the run time. The hold run then starts the whole deck at the lock run's final vctrl, arms the detector and judges ten cycles, from which come the power and the lane figures. The lock and static errors printed are the worse of the two runs.

The lane codes are preset to 8, 40, 72 and 104 (quarter-period spacing with the interpolators mid-way) and loaded every cycle. The DLL controller and the lane controller are not built, so the bench drives reset, arm, band and pump setting from sources, and ties the code inputs to the rails.

## 3. Set-up and use

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, CMake and a C++17 compiler, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passes CI with every open item listed in `signoff/pending`.

Two commands do all the set-up on a fresh clone beside `../shared`:

| Command | What it does |
|---|---|
| `make loop` | Builds the measurement code and runs the loop bench at typical (about 15 CPU minutes), printing its figures, its run folder and its source (schematic). |
| `make check` | Builds, runs the unit tests of the measurement code and runs `signoff run` on `signoff/kinphase.toml`. This is the test command of CI. |

`signoff sim signoff/kinphase.toml loop --corner tt` runs the same bench through signoff's own netlist and header, and also at doubled wire loads for the stretch rows. It exits non-zero while a row that it judges, such as model_agreement, has no figure yet.

Other targets: `make start-flip` repeats the loop start with ck_p and ck_n swapped, so that in_n's edge comes first. `make bench BENCH=name CORNER=tt` runs a block bench (pump, pfd, line, lane, window, sampler, div8) by hand, with the leaf files of `spice/` in place of signoff's netlist. Every bench prints its run folder and its source.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the level files dll, lane_shifter, lane and kinphase that include them |
| bench/ | command benches (bash scripts that write ngspice decks) and the hand-run helpers |
| tools/ | C++ measurement code (kpmeas) with its unit tests |
| signoff/ | the sign-off configuration, the copied specification limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | cases/: test inputs written here (fixtures/ from elsewhere and faults/ patches come with the parts that need them) |

The logic, the model and the flow are not built yet. signoff/pending lists them with every other open item.
