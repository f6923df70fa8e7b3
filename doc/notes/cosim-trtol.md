# Co-simulated runs stepped twice as often

## Cause

The loop bench's first lock run with the DLL controller through d_cosim took 1,749 CPU s at tt for 180 input cycles, against 534 s for 90 cycles with the controls from sources. It accepted 410 time points a cycle against 212, and rejected 34,065 more. The controller's events were not the cause: a deck with a lone adc_bridge and no events stepped the same. ngspice lowers the truncation tolerance trtol from 7 to 1 whenever a deck holds an XSPICE 'A' device, and prints "Reducing trtol to 1 for xspice 'A' devices" in its log.

## Fix

The lock run sets `xtrtol=7` in its control block, which keeps trtol at the value that every other run and the time step study of the loop bench use. A 5 ns probe of the same deck then accepted 3,142 points against 5,937 and took 70 CPU s against 100.
