# Duty decisions that lagged one code behind

The first 8-seed lane_mc run at tt gave duty_min_pct 47.42 and duty_max_pct 52.71. Read from the walks, the comparators reversed at level differences far from their offset budget of 7 mV at 3 sigma. Seeds that walked down still decided "out_k higher" with out_k's level up to 7.7 mV the lower, and seeds that walked up still decided "lower" with it up to 9.4 mV the higher. Both comparators of a seed leaned the same way (seed 3: -7.7 and -7.6 mV, seed 7: +9.4 and +1.9 mV), which their own mismatch cannot do.

## Cause

A run started every node from the end of the run before it, the comparators' internal nodes included, and only the filter nodes were set afresh. At that end the filters still held the previous code's levels and the sense amplifier had resolved, with the frame clock high. The preamplifier's 48 kohm loads settle over about a nanosecond, and the sense amplifier's reset devices are sized for the 1 ns low phase of the lane's frame clock, but the run's first clock edge came about 190 ps in. Each decision therefore still carried the previous code's preamplifier output and the previous decision, and lagged the walk by about one code.

## Fix

The preamplifier, clock inverter and sense amplifier nodes are left out of the restart state, so ngspice solves them with the filter nodes held at their start levels and the clock low, which is the state that four low periods of the frame clock leave in the lane. The output latch keeps its state. Rerun from the same state, seed 3's decisions at code -3 (level difference -7.7 mV) turned from 1 to 0 on both pairs.

The table gives the 8-seed run at tt before and after the change.

| Figure | Before | After |
|---|---|---|
| duty_min_pct | 47.42 (out0) | 48.39 (out0) |
| duty_max_pct | 52.71 (out2) | 51.72 (out0) |
| trim02 codes, least to most | -5 to 4 | -4 to 4 |
| trim13 codes, least to most | -4 to 2 | -3 to 1 |
| runs over the eight seeds | 42 | 36 |

## Check

Seed 8 at tt was held at trim code 1 on both pairs for 30 ns (96 periods, 11 frame clock edges), started as a decision run is, with the filters at the levels of code 1. That code lies nearest the trip point of all the tt walks (level differences of -0.11 mV on pair 0/2 and 2.0 mV on pair 1/3). Every decision read 1 on both pairs, as the walk's run had decided. The filtered difference settled from -0.20 to about +0.5 mV on pair 0/2 and from 1.51 to about 1.73 mV on pair 1/3, so a start is within about 0.7 mV of the settled state, under a tenth of the 8 to 11 mV that one code moves the difference. A decision can therefore differ from a settled comparator's only when its trip point lies within that distance of a code's levels, which moves that seed's dither by one code. The held run took 800 CPU seconds for 19,205 time points.
