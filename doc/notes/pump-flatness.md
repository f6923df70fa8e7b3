# Pump current droop at the window ends

## Cause

The first pump had plain lvt current sources (l=40n) with the steering switches between them and vctrl. Over the control window the source Vds moves from about 0.13 V to 0.55 V, and drain-induced barrier lowering alone changes the current by about 25 % per volt. The dn current at 0.2·vdd was 9 % below its mid-window value at setting 0 and 12 % below at setting 3 (tt), against the 10 % limit. Longer channels (up to l=100n) and lower current density gained less than 1 %.

## Fix

Each source is now an rvt device under an slvt cascode that shares its gate. The threshold difference holds the source near 0.13 V Vds wherever vctrl is in the window, so no bias line is needed for the cascode. The ibias diode in dll_bias and the quarter-size bias copies in dll_cp are stacked the same way, so the mirror ratios hold. Flatness at tt is now 1.5 to 4.4 % over the four settings.
