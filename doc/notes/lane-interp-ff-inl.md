# Interpolator nonlinear at ff

## Cause

The mixing node's edge is set by 1-fin rvt units against an 8 fF capacitor. At ff the units are stronger and the capacitor is 20 % smaller, so the edge is over before tap c+1 arrives for low weights. The codes near each end of a coarse step then move the edge too little. The lane bench's sweep over codes 0 to 16 gave an INL of 2.86 ps at ff (first step 1.47 ps), against 0.67 ps at tt and 0.17 ps at ss.

## Fix

Not made yet. In a five-code sweep of one shifter, an 11 fF capacitor brought the ff error at code 4 from 2.7 ps to 1.7 ps, with ss still linear and s high for 163 ps at ss. A larger capacitor, or units that track the capacitor's spread, must be checked with the lane bench at all three corners before it is adopted. The specification holds INL at ss only, but the interpolator's 2 ps share of the INL budget (architecture, section 4) is exceeded at ff. At ff with 0.735 V and 100 °C (fast_hot_high of `make crossings` at afd0a83, schematic) the interp bench reads an INL of 2.10 ps over codes 0 to 16 and the lane bench's sweep 2.12 ps, against 1.36 and 1.32 ps with rscale and cscale 1.2 at 0 °C.
