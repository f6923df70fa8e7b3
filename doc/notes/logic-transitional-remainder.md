# Transitional intervals move against the step while tracking

## Cause

The logic bench's tracking cases (plus and minus 500 ppm at 3.2 GHz, tt tables) count 524 interval misses in 16,384 cycles, while the single steps of 0, 1 and 2 codes pass. The lane controller rounds k·dP/4 for the transitional load of shifter k and carries the rounding remainder into the next update. With steps of one code about every other update, a carried remainder makes some transitional periods change their intervals by 0, +1, -1 and +1 codes (or +1, -1, +1, 0) for a step of +1. The interval that shrinks is 1.25 codes from dP/4, which is 3.05 ps at 3.2 GHz, and it moves against the step.

The check accepts a change within one code of dP/4, which covers any rounding of a single update (at most 0.75 codes for steps of up to 2).

## Fix

Not made yet. Rounding k·dP/4 afresh in each update, with no remainder carried, keeps every change within 0.75 codes. The final load is exact in either case, so the carried remainder buys nothing.
