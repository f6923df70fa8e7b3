# Rotator deck over the 15-minute limit at tt

## Cause

The rotator deck holds 2,395 transistors (DLL level 505, lane 1,826, tap devices of the other lanes' selectors 48 plus their 16 switch devices). It was planned at about 180 time points a cycle and 28 to 40 us per transistor and point, which puts the 40-cycle sweep at 500 to 650 CPU s. Probes of the first 9.5 cycles measured the table below. The lane's latches and decoders keep the step well under the 3 ps maximum (a mean of about 1.5 ps at tt), and the DC solution with the lane unpowered takes 60 to 70 s, because gmin stepping fails and source stepping then solves it.

The table gives the probe figures, each with the other probes and other benches sharing the machine.

| Corner | Time points a cycle | us per transistor and point | DC solution, s |
|---|---|---|---|
| ss | 180 | 41 | 67 |
| tt | 212 | 44 | 60 |
| ff | 262 | 36 | 71 |

One sweep run of 38.5 cycles then takes about 720 CPU s at ss, which the full run confirmed (716 s, 7,404 time points), and 880 to 960 s at tt, over the limit of 15 minutes for one run.

## Fix

The sweep is split in time into two parts, each a run of the whole deck from its own DC start with every shifter stepping over 16 of its codes, and the joins take out the offsets between the runs. The parts run side by side. Each part also holds its last code a second cycle, and the sweep starts in cycle 6, after the taps have settled. The table gives the CPU seconds (time points) of the bench's runs at each corner.

| Corner | Pre-run | Part 0 | Part 1 | Stopped attempt | Sum |
|---|---|---|---|---|---|
| ss | 119 (5,812) | 462 (4,751) | 463 (4,744) | none | 1,044 |
| ss, doubled wires | 106 (6,061) | 482 (4,833) | 493 (4,875) | none | 1,081 |
| tt | 123 (7,067) | 603 (5,807, 2 ps step) | 553 (5,477) | 479 (4,383, part 0 at 3 ps) | 1,758 |
| ff | 210 (8,628, 2 ps step) | 774 (6,833) | 804 (7,093) | pre-run at 3 ps, stopped at 20 ps | 1,788 |

The tt and ff rows come from runs with the buses changing a quarter period after the load edge, before the change moved to three eighths. The parts took 41 us a transistor and point at ss, 42 at tt and 47 at ff, so the ff parts came within 11 % of the 15-minute limit. Four parts would halve each run for about a quarter more CPU, because each part repeats the DC solution and the six lead cycles.
