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

RESULTS_TABLE

## 2. Set-up and use

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, CMake and a C++17 compiler, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passes CI with every open item listed in `signoff/pending`.

Two commands do all the set-up on a fresh clone beside `../shared`:

| Command | What it does |
|---|---|
| `make loop` | Builds the measurement code and runs the closed loop with one lane at typical through `signoff sim`, printing its figures, its run folder and its source (schematic). |
| `make check` | Builds, runs the unit tests of the measurement code and runs `signoff run` on `signoff/kinphase.toml`. This is the test command of CI. |

Other targets: `make start-flip` repeats the loop start with ck_p and ck_n swapped, so that in_n's edge comes first. `make bench BENCH=name CORNER=tt` runs a block bench (pump, pfd, line, lane, window, sampler, div8) by hand, with the leaf files of `spice/` in place of signoff's netlist. Every bench prints its run folder and its source.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the level files dll, lane_shifter, lane and kinphase that include them |
| bench/ | command benches (bash scripts that write ngspice decks) and the hand-run helpers |
| tools/ | C++ measurement code (kpmeas) with its unit tests |
| signoff/ | the sign-off configuration, the copied specification limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | cases/ written here, fixtures/ from elsewhere, faults/ patches |

The logic, the model and the flow are not built yet. signoff/pending lists them with every other open item.
