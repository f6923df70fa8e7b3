# Rotator codes do not follow at ss with doubled wire loads

## Cause

The rotator bench at ss with wire = 2, with the bus timing moved to the measured clock-to-out0 delay (296.5 ps), stopped in kpmeas with "out2 at code 96 has no rising edge in its window". The taps held to 0.1 ps and vctrl to 1 mV over the judged cycles, and out0's first edge matched the planned delay within 1 ps, so the buses changed mid-window as planned. The lane's edges did not follow the codes. The table gives out0's delay from its clock edge in the first part, where the code should rise by one (2.44 ps) each cycle from 0 to 16 and then hold.

| Cycle of the sweep | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| Delay, ps | 295.4 | 298.5 | 298.2 | 303.1 | 301.5 | 306.8 | 309.7 | 313.7 | 311.0 |

Later cycles step back by up to 2.7 ps, the held code 16 reads 299.0 ps and then 338.8 ps, and in the second part out2 loses a rise near code 96. The same bench at wire = 1 stepped cleanly at ss, tt and ff. The code register's and decoders' internal nodes were not saved, so whether the writes fail or the decoders settle late is not known.

## Fix

None yet. The stretch row wire2x_rotator_inl has no figure, and the doubled-wire case is open. A lone shifter run of bench/interp.sh at ss with wire = 2, saving the register's storage nodes and the write enables, is the next step.
