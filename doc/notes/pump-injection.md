# Pulse drift from the steering switches

## Cause

With up and dn pulsing together for 20 ps at 3.2 GHz, vctrl must not move. With switches of 64 fins, driven by 2-fin gates, vctrl fell by 2.7 mV a cycle into 140 fF at setting 0, which the loop would read as about 18 ps of static phase error. The switches were too large for their drivers and dumped channel charge into vctrl, and the pmos switch turns on earlier in the pulse than the nmos switch because their thresholds sit at different distances from the gate swing.

## Fix

The switches were cut to 24 fins (pmos) and 20 fins (nmos), each driver to 6 fins, and the up inverter was skewed with a weak pull-down so that the up switch turns on later. The drift depends on the edge shape, so the pump bench drives up and dn through a copy of the detector's output stage.

Driven by the real detector, the pump still delivered about 2 ps more up charge than dn charge at setting 1. The detector's up output stage now has one pmos fin fewer than its dn stage, which makes the up pulse narrower. The zero-charge phase of detector and pump together at setting 1 is then -0.3 ps at tt, -1.4 ps at ss and +0.4 ps at ff (pfd bench). On the pump bench at tt, the drift at mid-window is equivalent to -2.4, -0.2, +0.4 and +0.5 ps for settings 0 to 3, and the worst over 0.3 to 0.7 of vdd is -3.5 ps at setting 0. Settings 0 and, near the window ends, 1 therefore still miss the 0.5 ps that the pump is allowed.
