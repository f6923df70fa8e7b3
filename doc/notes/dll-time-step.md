# DLL decks: time step too small

## Cause

After stage 0 and the equal stage loads went in, five of the first eight ramped line sweeps at tt, ss and ff (2 ps maximum step) stopped with "timestep too small", at times from 0.32 ns to 15.8 ns, with ngspice blaming ck_p or the branch of the b0 or b1 source. The loop bench's lock run at ff (2 ps maximum step, band 2) then stopped the same way at 1.18 ns. The step collapses at once to 1e-24 s, which points at Newton failing rather than at the error control. The failing ff line deck runs through when both band switches are on, so the floating plates of the switched-off band capacitors are involved. Restoring the old base load or removing the sampler gate copies does not help. On the line deck a 0.5 ps first step, gear integration, rshunt, gmin, a tighter abstol or reltol and trtol = 1 all fail at the same instant, and a 1 ps maximum step alone still failed on ss band 1 at 12.7 ns.

## Fix

The dll level sets chgtol = 1e-16, which every deck that includes it inherits. It passes every deck that failed. The line sweeps then take about one accepted point a picosecond at a 1 ps maximum step, and the loop bench's lock run at ff took 21 331 points where about 15 000 are usual at 2 ps. A line sweep that still aborts is run once more at 0.5 ps, and its first log is kept as bandN.aborted.log.
