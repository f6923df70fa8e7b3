# Up and down mismatch over the window

## Cause

With the up source biased from a pmos diode fed by an nmos copy of ibias, up and dn drifted in opposite directions with vctrl, and their mismatch reached about 14 % at the window ends. A replica branch held at vctrl by a second amplifier fixed it (under 1 % at tt), but the pump then needed 31 to 33 devices against its budget of 30.

## Fix

The replica amplifier was replaced by quarter-size copies of the stacked sink and the stacked pmos source, which set vbp with the pmos source at the same Vds as in the pump. The match at tt is 2.3 to 4.7 %. At ss (100 C) the source and cascode need about 0.13 V, which is all the headroom left at 0.2·vdd for the sink and at 0.8·vdd for the source, so the match there is 4.6, 5.6, 6.8 and 8.2 % for settings 0 to 3 and misses the 5 % limit above setting 0. Larger switches (48 and 40 fins) bring setting 3 at ss to 6.5 % but add a fixed dn-ward charge of about 0.2 fC a cycle. A variant was run with the replica servo back in place of the bias copies and resistors in place of the two pass gates, 29 devices in all. Its DC match at ss was 0.6 to 4.8 % over the four settings, but its pulsed drift at tt was two to three times larger than that of the present pump, and part of that drift was the servo still settling. It was not adopted.
