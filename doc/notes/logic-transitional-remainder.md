# Transitional intervals move against the step while tracking

## Cause

The logic bench's tracking cases (plus and minus 500 ppm at 3.2 GHz, tt tables) counted 524 interval misses in 16,384 cycles, while the single steps of 0, 1 and 2 codes passed. The lane controller rounded k·dP/4 for the transitional load of shifter k and carried the rounding remainder into the next update. With steps of one code about every other update, a carried remainder made some transitional periods change their intervals by 0, +1, -1 and +1 codes (or +1, -1, +1, 0) for a step of +1. The interval that shrank was 1.25 codes from dP/4, which is 3.05 ps at 3.2 GHz, and it moved against the step.

The remainder has no use in the next update, because the final load puts every shifter exactly on its code. Within one update it must be carried from shifter to shifter, which is what rounding each shifter's own k·dP/4 does. Every interval then changes by 0 or by one code with the step, at most 0.75 codes from dP/4 for steps of up to 2, and no whole-code split of a step can do better.

The lane controller's own bench had not caught this. Its checker summed the transitional moves over many updates and held each sum within one code of k/4 of the rotation, which is the property that the carried remainder kept.

## Fix

The lane controller now rounds k·dP/4 half up afresh in every update and keeps no remainder. The lane bench checks every update against that rounding and against the intervals' direction, and its directed case transitional_split runs steps of ±1 and ±2 in a row and with still updates between. It fails on the old controller and passes now.

The model's interval check also holds each shifter of the transitional period within half a code of k·dP/4. The interval test alone passed intervals of 1, 1, 0 and 0 for a step of 2, which leaves shifter 2 a whole code from dP/2. Both tracking cases and the three step cases pass, with no missed period.
