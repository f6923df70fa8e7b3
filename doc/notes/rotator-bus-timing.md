# Rotator code buses changed on the load edge

## Cause

The code buses of the rotator deck change once a cycle, midway through the shifter's idle window, and that time was first placed from estimated clock-to-out0 delays of 135 ps at tt, 170 ps at ss and 110 ps at ff. Probes of the sweep deck (9.5 cycles each) measured 183 ps at tt, 247 ps at ss and 150 ps at ff. At ss, shifter 0's first bus change then fell 2 ps before out1 rose, which is the register's load edge, so the step was loaded one cycle early and the code sequence no longer matched the windows in which the edges were judged.

## Fix

The run plan holds the measured delays for each corner. kpmeas rotator also takes the bus timing and prints bus_margin_ps, the least distance from a bus change to either end of the shifter's idle window (out_(k+1) high). The bench stops with a message if that margin is under 30 ps, so a delay that has drifted (for example with doubled wire loads) cannot pass silently with the wrong codes loaded.
