# Rotator codes do not follow at ss with doubled wire loads

## Cause

The rotator bench at ss with wire = 2, with the bus timing moved to the measured clock-to-out0 delay (296.5 ps), stopped in kpmeas with "out2 at code 96 has no rising edge in its window". The taps held to 0.1 ps and vctrl to 1 mV over the judged cycles, and out0's first edge matched the planned delay within 1 ps, so the buses changed mid-window as planned. The lane's edges did not follow the codes. The table gives out0's delay from its clock edge in the first part, where the code should rise by one (2.44 ps) each cycle from 0 to 16 and then hold.

| Cycle of the sweep | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| Delay, ps | 295.4 | 298.5 | 298.2 | 303.1 | 301.5 | 306.8 | 309.7 | 313.7 | 311.0 |

Later cycles step back by up to 2.7 ps, the held code 16 reads 299.0 ps and then 338.8 ps, and in the second part out2 loses a rise near code 96. The same bench at wire = 1 stepped cleanly at ss, tt and ff.

A lone shifter (bench/interp.sh, codes 0 to 16 a code a cycle, bus changes 0.4 of a period after each load) stepped cleanly at ss with wire = 2 (steps 1.97 to 3.50 ps, inl_ps 1.06). The same deck with the final write enable saved gives the cause. The table gives en_f's pulse against the register clock's rise at ss.

| Wire | Enable rises after the clock, ps | Enable falls after the clock, ps |
|---|---|---|
| 1 | 20.5 | 74.9 |
| 2 | 25.3 | 99.6 |

The rotator deck changes each bus a quarter period less one code (75.7 ps) after its register's load edge, midway through the idle window. With doubled wires at ss the write pulse is still open then, so the register takes part of the next code. At wire = 1 the pulse closes 0.8 ps before the change, which is no margin at all, although that run stepped cleanly.

## Fix

None yet. The bus change must come later than the write pulse with margin, for example five eighths of a period after the shifter's edge (117 ps after the load edge and 195 ps before the next), and the bench's margin check must then be taken against the write pulse rather than the idle window's bounds. Until then the stretch row wire2x_rotator_inl has no figure, and the ss run at wire = 1 stands on a bus hold of 0.8 ps.
