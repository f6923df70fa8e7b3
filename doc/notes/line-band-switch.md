# Delay line: band switch placement

## Cause

The band capacitors were first hung on the stage outputs through an nmos switch at the output end, with the capacitor to ground. With the gate at vdd the switch passes only the low part of the swing, so a rising output carried the capacitor from the start of its edge while a falling output picked it up only below about 0.45 V. Rise and fall delays differed, and at the slow end of band 2 the rising and falling spans parted by 45 ps, which moves every tap of one polarity against the other.

## Fix

The switch sits at the ground end and the capacitor at the output. The switch then works between its source and drain near 0 V, conducts both ways, and the band load is the same for both edges. The rising and falling spans now agree within 5 ps over the whole sweep at typical. With b0 or b1 low, the floating plate self-biases through the off switch and adds no load.
