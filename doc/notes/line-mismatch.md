# Delay line: wrap spacing mismatch

## Cause

The wrap budget allows a sigma of 0.8 ps on the tap 0 to 1 and tap 4 to 5 spacings. The line bench's held 3.2 GHz deck at tt (band 1) was rerun with every transistor given a delvtrand drawn with sigma 15 mV/sqrt(nfin), and each spacing was moved to the vctrl where line_fb and line_ref rise together (three quarters of the detector error added to the wrap spacings, a quarter taken from the others). Three seeds give an rms deviation of 1.3 ps on the six wrap spacings and 1.4 ps on all 24. Seeds 11, 12 and 13 differ from each other, and the detector error alone moves by up to 8.6 ps from seed to seed.

The same deck with mismatch on one group of devices at a time (two seeds each, one for the starving devices) splits it as below. With so few seeds each figure is good to perhaps a factor of 1.5.

| Devices | rms on the wrap spacings, ps |
|---|---|
| starving devices (N1, N2 of every stage) | 0.77 |
| tap, detector-slot and clock buffers | 0.59 |
| keepers (N7 to N10, one fin each) | 0.52 |
| stage switches (N3 to N6) | 0.39 |
| input buffer | 0.29 |
| root sum | 1.20 |

The starving devices run at a gm/Id of 8.8 /V (nmos) and 7.6 /V (pmos) at the tt lock point, which with 52 and 72 fins gives 1.8 % and 1.3 % of current sigma. The keepers, at one fin, see 15 mV of threshold sigma.

## Status

sigma_wrap is about 1.2 to 1.3 ps against 0.8 ps, so 3 sigma alone is near 4 ps. Meeting the budget needs about a third of the variance from each of the three largest groups: starving devices with three times the fins at three times the length (nine times the area and the bias load), tap and detector buffers with twice the fins on their first inverter, and two-fin keepers at twice the length. The larger buffers add about a quarter to every stage output's load, which band 0 at ss cannot take without a faster stage, so these sizes were not changed here. The 16-seed line_mc run of the plan is still needed before any size is fixed.
