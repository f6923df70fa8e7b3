# Line bench: time step too small on the vctrl ramps

## Cause

The ramped line decks were first run with a 2 ps maximum step. Five of the first eight sweeps at tt, ss and ff stopped with "timestep too small", at times from 0.32 ns to 15.8 ns, with ngspice blaming ck_p or the branch of the b0 or b1 source. The step collapses at once to 1e-24 s, which points at Newton failing rather than at the error control. The failing ff deck runs through when both band switches are on, so the floating plates of the switched-off band capacitors are involved. A 0.5 ps first step, gear integration, rshunt, gmin, a tighter abstol or reltol and trtol = 1 all fail at the same instant. A 1 ps maximum step alone still failed on ss band 1 at 12.7 ns.

## Fix

The line decks set chgtol = 1e-16 and a 1 ps maximum step. That passes every deck that failed, at about one accepted point a picosecond, which is what the 1 ps step costs anyway. A sweep that still aborts is run once more at 0.5 ps, and its first log is kept as bandN.aborted.log.
