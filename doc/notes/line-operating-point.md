# Delay line: no DC operating point

## Cause

ngspice does not find a DC operating point for the line with its replica and keepers: dynamic gmin stepping, true gmin stepping and source stepping all fail, and a transient then stops with "timestep too small" at the first point. The keepers make every stage a latch with two stable states and an unstable one in between, and the stepping methods most likely land on the unstable one.

## Fix

The line bench starts its transients with uic and gives the bias and the line 3.2 ns to settle before any edge is judged. The replica nodes settle within about 2 ns from zero. Any deck that holds the line can meet the same failure and needs the same start.
