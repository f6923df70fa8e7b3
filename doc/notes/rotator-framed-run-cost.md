# Framed update run stopped at the CPU limit

## Cause

A first framed deck was built for the rotator bench at ss: the DLL at the corner's band with vctrl from a pre-run, the whole lane with every low, the other lanes' tap devices, and the lane controller (rtl/lane_ctrl.sv through d_cosim and Icarus, bench/cosim/lane_ctrl_cosim.sv) clocked on falling q[2] of the lane's frame count with a frequency word of two codes an update. It was to run 26 cycles, two updates, at 3.2 GHz and at 4.0 GHz (band 0, vctrl 0.3445 V from a 4.0 GHz pre-run of 84 CPU s). Both runs passed their DC solution and were stopped after 14.3 CPU minutes each, before the end, to keep every run under 15 minutes. The sweep deck, which has the same transistors without the controller, takes about 19 CPU s a cycle at ss, or about 9 minutes for 26 cycles, so the co-simulated controller and its 56 bridges roughly doubled the cost. The runs wrote no waveform, so their time points were not counted and the cause is not traced.

## Fix

None yet. The framed runs are not part of the rotator bench. The pieces built for them remain: the co-simulation wrapper of the lane controller, the lane mode of bench/cosim/build.sh and deck.sh, and kpmeas frame with its unit tests, which measures each interval's error against a quarter of the period's change, the extra edges and both load paths' margins. The next attempt should count the time points of a few cycles first and run one update (about 18 cycles) a frequency.
