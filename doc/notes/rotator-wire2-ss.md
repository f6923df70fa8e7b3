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

Each bus now changes three eighths of a period after its register's load edge (114.8 ps at ss), and kpmeas prints the least hold and setup of the changes against the load edges, which the bench holds to at least 105 ps. At ss with wire = 1 that moved inl_ps from 1.08 to 1.18 ps and min_step_ps from 1.83 to 1.80 ps.

The doubled-wire run then completed, with figures that miss the limits: inl_ps 9.49, min_step_ps -2.71 at code 12, dnl_ps 16.1 at code 15, extra_edges 0, and a last-code first edge 21.1 ps late at code 0. Every code but the segments' last ones is read on its first edge after the load, and with doubled wires at ss that edge no longer settles within the cycle, so the curve mixes settled and unsettled edges. The doubled-wire case stays open.

After the interleaver's select flops gained their clocked inverters (design note "Interleaver select flops that share charge"), the same sweep at ss with doubled wire loads, at 5f47adf with its sweep decks shunted to find their operating point, reads inl_ps 2.51, min_step_ps 1.17 at code 48, dnl_ps 1.55 at code 7 and extra_edges 0 on the held edges, inside both limits. Read on first edges after each load it still reads first_edge_inl_ps 57.5, the late first edge of pending row rotator_first_edge.
