# Time step of the loop bench

The loop deck at typical was run with maximum steps of 2, 3, 4 and 5 ps from the same start. Against 2 ps, a 3 ps step moved the settled span by 0.05 ps and vctrl by 0.3 mV, and a 4 ps step by 0.25 ps and 2 mV. A 5 ps step aborted with "timestep too small". A 3 ps step later also aborted once, on a clock edge at ck_p, after the detector buffers were added, while the same deck at 2 ps ran cleanly.

Fix: the loop bench uses a 2 ps maximum step. It checks the log for an aborted run, since ngspice can exit 0 after one.
