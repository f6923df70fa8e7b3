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

The sweep can be split in time into parts, each a run of the whole deck from its own DC start with every shifter stepping over its share of the codes. The joins take out the offsets between the runs. ss keeps one run. tt and ff run two parts of 17 codes side by side (558 and 568 CPU s at tt), which costs about 20 % more CPU than one run because each part repeats the DC solution and the lead cycles.
