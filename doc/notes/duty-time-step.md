# Duty comparator decks: time step too small

The first offset deck of lane_duty, a 1 kohm-driven ramp at tt with a 500 MHz clock, stopped with "timestep too small" at a 20 ps maximum step, 31 ps after the first clock edge, with ngspice blaming clk. At 10, 6, 5 and 4 ps it stopped the same way at later clock edges, and at 3 ps it ran. With a 3 ps step, the ff offset runs of all eight seeds then stopped (seed 1 at 9.52 ns), and at 2 ps they ran.

## Cause

Every stop falls 25 to 31 ps after a clock edge begins, while the sense amplifier regenerates, and the step collapses at once to about 1e-23 s. As in the DLL decks, Newton fails rather than the error control. Gear integration, itl4 = 100, rshunt, gmin, a tighter reltol, abstol or vntol, trtol = 1, chgtol = 1e-16, KLU and a 2 kohm clock source in place of 100 ohm all failed at 20 ps. A deck with the clock held low runs at 20 ps. The output latch's DC solution is its metastable point, and at 20 ps its two nodes oscillated from point to point before the first edge, which the .ic on dec removes.

## Fix

The clocked decks of the duty bench take a 20 ps maximum step with breakpoints every 5 ps from 2 ps before each rising clock edge to 120 ps after it, from a source that drives only its own resistor. ngspice starts each interval between breakpoints at a tenth of its length, so the regeneration is taken in steps of 0.5 to 5 ps. Breakpoints every 10 ps still stopped, and every 2 ps took more points than a plain 2 ps step (about 220 an edge). With a 60 ps window, ff seed 1's offset moved from 0.978 to 0.979 mV against a plain 2 ps step and its run from 9.6 to 1.8 CPU s (5,361 points), and the tt decision deck's differences and ripples moved by at most 0.002 mV. The window then grew to 120 ps because the run without mismatch at ss with fast passives (rscale and cscale 0.8) stopped 69 ps after an edge, where a decision near its trip point regenerates slowly. A run that still stops is repeated at a plain 2 ps maximum step, the bench adds the CPU of both tries, and the first log is kept as offset.aborted.log or decide.aborted.log. The settle deck holds the clock low and takes 50 ps. Every deck sets dec low by .ic.
