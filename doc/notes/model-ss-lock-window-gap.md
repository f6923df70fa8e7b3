# No band holds 3.1 to 3.3 GHz inside the lock window at ss

## Cause

The model sweep with the ss tables fails calibration at 3.10, 3.105, 3.114 and 3.20 GHz in both arming phases (8 of 56 runs). Band 0 reaches 3.29 GHz at the lock window's slow threshold (0.3 of vdd), and band 1 reaches 3.105 GHz at its fast threshold (0.7 of vdd), so inputs between the two lock nowhere. Band 0 reads past the slow threshold and steps up. Band 1 then settles between 0.7 and 0.8 of vdd, where it is neither stepped nor accepted, and the controller stops after 16 undecided windows with cal_fail set.

The ss tables come from the line bench's recorded range and overlap (24.5 % inside 0.2 to 0.8 of vdd), with bands geometric and the span exponential in vctrl. In that shape a band keeps two thirds of its tuning inside 0.3 to 0.7 of vdd (1.36:1 of 1.58:1), while adjacent bands are 1.44 apart. This is the case of design review item 26.

## Fix

Not made. Either the lock window must widen to the gap that the measured drift needs (about 26 mV a side keeps 10 % overlap at ss), or the bands must gain tuning or overlap. The sweep must be rerun with the model bench's own characterisation once it exists, because the span shape here is an assumption of the table generator.

## Rerun on the characterised tables

The model bench at ss, on tables characterised from the schematic of the repaired DLL, locks all 50 runs of its sweep (25 inputs, both arming phases) with a worst lock time of 0.727 us. Band 0 now holds 2.62 to 4.47 GHz inside the lock window and band 1 holds 1.78 to 3.08 GHz, so the two overlap from 2.62 to 3.08 GHz.
