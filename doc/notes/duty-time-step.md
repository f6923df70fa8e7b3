# Duty comparator decks: time step too small

The first offset deck of lane_duty, a 1 kohm-driven ramp at tt with a 500 MHz clock, stopped with "timestep too small" at a 20 ps maximum step, 31 ps after the first clock edge, with ngspice blaming clk. At 10, 6, 5 and 4 ps it stopped the same way at later clock edges, and at 3 ps it ran. With a 3 ps step, the ff offset runs of all eight seeds then stopped (seed 1 at 9.52 ns), and at 2 ps they ran.

## Cause

Every stop falls 25 to 31 ps after a clock edge begins, while the sense amplifier regenerates, and the step collapses at once to about 1e-23 s. As in the DLL decks, Newton fails rather than the error control. Gear integration, itl4 = 100, rshunt, gmin, a tighter reltol, abstol or vntol, trtol = 1, chgtol = 1e-16, KLU and a 2 kohm clock source in place of 100 ohm all failed at 20 ps. A deck with the clock held low runs at 20 ps. The output latch's DC solution is its metastable point, and at 20 ps its two nodes oscillated from point to point before the first edge, which the .ic on dec removes.

## Fix

The clocked decks of the duty bench take a 2 ps maximum step and are repeated at 1 ps if one still stops, and the bench adds the CPU of both tries. The settle deck holds the clock low and takes 50 ps. Every deck sets dec low by .ic.
