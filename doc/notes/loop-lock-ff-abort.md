# Lock run at ff stops on a time step

## Cause

With the DLL controller in the lock run and ngspice's truncation tolerance kept at 7, the lock run at ff stopped at 28.79 ns, about six cycles after the detector armed, with "Timestep too small ... cause unrecorded". Repeated at a 1.9 ps maximum step it stopped at 28.16 ns on node ck_p. No input of the controller's bridges changed near either time, and the line input was rising through its threshold at both. The dll level has aborted at random edges before, which the charge tolerance in dll.spice holds off at the other corners.

These runs had a buffer on in_n beside the divider's buffer on in_p. The line bench's band decks at ff aborted the same way on ck_p with that buffer and passed without it, and it was removed (design note "Controller clock stopped with the bias").

## Fix

Runs of the first 30 ns of the same deck passed at a 1.5 ps maximum step (truncation tolerance 7), at a 2 ps step with the tolerance at 5 or 3, and at 2 ps with the charge tolerance at 1e-17. The 1.5 ps step costs the fewest time points of those, so the lock run at ff takes a 1.5 ps maximum step, which is finer than the loop bench's chosen 2 ps. A lock run that aborts at another corner is repeated once at 1.5 ps, and the bench prints the step that its lock run used.

The divider now takes its clock from its own receiver on ck_p and ck_n, and neither in_p nor in_n carries a divider buffer. The lock run at ff still takes the 1.5 ps step; whether it would now run at 2 ps has not been tried.
