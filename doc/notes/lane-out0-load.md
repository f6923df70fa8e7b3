# out0 late by the divider's clock load

## Cause

Every lane output clocks one code register, and out0 also clocks the frame divider. The divider's clock input draws about 0.9 fF at tt, so out0 rose 1.7 ps late. The first lane run at tt gave spacings of 76.5 ps from out0 to out1 and 79.9 ps from out3 to out0, against 78.1 ps.

## Fix

The lane level puts 0.9 fF on out1, out2 and out3 to match. The four spacings are now 77.9 to 78.3 ps at tt. At ss they spread to 77.5 to 79.1 ps, which has not yet been traced to this load or to the codes. The dummy load is an ideal capacitor, so it follows cscale and not the divider's gates.
