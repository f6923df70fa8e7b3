# Rotator code buses changed on the load edge

## Cause

The code buses of the rotator deck change once a cycle, midway through the shifter's idle window, and that time was first placed from estimated clock-to-out0 delays of 135 ps at tt, 170 ps at ss and 110 ps at ff. Probes of the sweep deck (9.5 cycles each) measured 183 ps at tt, 247 ps at ss and 150 ps at ff. At ss, shifter 0's first bus change then fell 2 ps before out1 rose, which is the register's load edge, so the step was loaded one cycle early and the code sequence no longer matched the windows in which the edges were judged.

## Fix

The run plan holds the measured delays for each corner. kpmeas rotator also takes the bus timing and prints bus_margin_ps, the least distance from a bus change to either end of the shifter's idle window (out_(k+1) high). The bench stops with a message if that margin is under 30 ps, so a delay that has drifted (for example with doubled wire loads) cannot pass silently with the wrong codes loaded.

## Second part's buses placed for the first part's codes

The first two-part run at tt placed every bus change of the second part, whose shifters start 16 codes later, from the first part's codes. Each change then came 39 ps early, 36 ps after the next output rose and inside the register's write pulse, and the second part's codes advanced two at a time every other cycle (steps of 0 and 5 ps, and a least step of -31.8 ps at code 94). kpmeas had printed a bus margin of 36 ps against a floor of 30 ps, which did not cover the write pulse.

The bus changes and kpmeas's windows now both count from the absolute code (first code plus step), and a unit test holds a second run 16 codes on. The change has since moved to three eighths of a period after the load edge, with a floor of 105 ps on its hold and setup (design note "Rotator codes do not follow at ss with doubled wire loads").

## Doubled wire loads

The first run at ss with doubled wire loads kept the nominal delay of 247 ps and measured 296.5 ps. Its buses changed 23.5 ps from the window's start, the bench stopped on the margin check, and the codes it loaded were not the planned ones (a step of -27 ps at code 127 and 8 extra edges in the judged windows, which are figures of a mis-timed run, not of the design). The delay now grows by 49.5 ps a unit of wire above 1, the increase measured at ss, and the same is assumed at the other corners, where no row reads a doubled-wire run.
