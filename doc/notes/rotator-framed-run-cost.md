# Framed update run stopped at the CPU limit

## Cause

A first framed deck was built for the rotator bench at ss: the DLL at the corner's band with vctrl from a pre-run, the whole lane with every low, the other lanes' tap devices, and the lane controller (rtl/lane_ctrl.sv through d_cosim and Icarus, bench/cosim/lane_ctrl_cosim.sv) clocked on falling q[2] of the lane's frame count with a frequency word of two codes an update. It was to run 26 cycles, two updates, at 3.2 GHz and at 4.0 GHz. Both runs passed their DC solution and were stopped after 14.3 CPU minutes each, before the end. The first account put this down to the co-simulated controller doubling the cost a cycle, but the runs wrote no waveform and that was not measured.

Probes of the lane-only framed deck at tt showed that the run never left its first time step. A deck holding only the controller's d_cosim instance, its bridges and a pulse clock stalled in the same way (no time point in 60 s), while the same deck with the DLL controller ran 10 ns in 0.5 s. Cutting the wrapper's output port from 56 bits to 32 ran 10 ns in 0.4 s, and 33 bits stalled again, so ngspice's Icarus bridge stalls on an output port wider than 32 bits (ngspice 45 with its ivlng library; the bridge's source was not read).

## Fix

The wrapper gives the controller's outputs as two ports of 28 bits, code_t's and code_f's, which d_cosim lists in port order, so the deck's bit list is unchanged. The controller-only deck then ran 20 ns in 2.9 s with code_f stepping by two codes an update. The lane-only framed deck of bench/rotator_frame.sh runs one update at 3.2 GHz and one at 4.0 GHz at every corner, with xtrtol = 7 as in the loop's lock run.
