# Interpolator reset too slow

## Cause

The mixing node is pulled low only when both selected taps are low, through two n-channel devices in series. With 4-fin reset devices and a 12 fF slew capacitor the node took about 100 ps to fall, so it had not reached ground when the next edge began. The reset edge also sets the fall of s, which must come well before the select flops switch back near 270 degrees.

## Fix

The units were moved to weaker rvt devices, so that a smaller 8 fF capacitor sets the edge, and the reset devices were widened to 12 fins. s now stays high for 135 to 175 ps at tt, depending on the weight code, so it falls between about 155 and 200 degrees, well clear of the select change near 270 degrees.
