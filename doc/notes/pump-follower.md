# Weak dummy follower

## Cause

The first dummy follower had a tail of about a quarter of the pump current. With up held on and dn off, the whole dn current flows out of the dummy node, which the follower could not return, so the node fell to ground. At ss the up and dn currents then differed by about 1.5 % at mid-window at setting 0. The difference went away once the dummy node was held, which points to leakage through the off dn switch between vctrl and the collapsed node. The same weakness lets the dummy node sag during the long one-sided pulses of acquisition.

## Fix

The follower tail copies the full pump current (rvt, l=40n, 192 fins on ibias), and its pair and load were lengthened to l=40n and l=80n for gain. Its offset is now about 3 mV in the middle of the window, and the leakage term is gone. Near the window ends the offset still grows to 7 to 18 mV (more at setting 3), because the input pair runs out of tail headroom at the low end and the load runs out at the high end. Charge sharing through that offset is part of the pulsed drift near the ends.
