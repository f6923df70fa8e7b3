# Rotator pre-run at ff stops on its first edge

## Cause

The rotator's DLL pre-run at ff, at a 3 ps maximum step, stopped at 20 ps with "Timestep too small ... trouble with node vdd", on the input clock's first edge after the DC solution. The same deck at ss and tt ran through.

## Fix

The same deck at a 2 ps maximum step ran through all 22 cycles (6,113 time points, 124 CPU s). The bench now repeats any run that aborts at 2 ps, as line_mc does, and prints the step that each run used.
