# Detector offset at slow and cold

## Cause

The pfd bench at ss and 0 °C (slow_cold of `make crossings`) puts the zero-charge phase of the detector and pump at setting 1 at −1.61 ps, against the 1 ps planned for the whole static error. Hand runs of the same bench at the sign-off corners gave −0.41 ps at tt and −1.34 ps at ss, so the crossing adds 0.27 ps to a miss that ss already has. The three other crossings read −0.03, −0.73 and +0.48 ps. The loop bench's static phase error at ss is 1.74 ps against the specification's 4 ps, so the row itself holds.

The detector's up pulse is made narrower than its dn pulse to cancel the pump's switch charge, and the difference is close to 2 ps at every run (−2.11 ps at slow_cold, −2.57 ps at ss). The switch charge does not scale with the pump current, and setting 1 is at its lowest at slow_cold (29.6 µA, against 50.8 µA at fast_hot_low), so the balance moves most there. The split between the two terms at this crossing was not measured.

## Fix

Not made. A change of the detector's width difference shifts every run by about the same amount, while the four crossings spread from −1.61 to +0.48 ps, more than the 2 ps that ±1 ps allows, so no width holds them all. The spread follows the pump current, which the design note "Pump at the corner crossings" treats, and the miss is listed against the static error budget until that is mended.
