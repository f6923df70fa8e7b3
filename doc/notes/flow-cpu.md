# Flow over its CPU budget

## Cause

The architecture gives the logic's flow 30 CPU-minutes in CI, with its threads counted as shared slots. Two routed runs by hand took about three times that, each beside two other OpenROAD runs or two ngspice runs on the 8-core machine.

The table gives the CPU by step of both runs (flow/run.sh, OpenROAD-flow-scripts on asap7, CPU-minutes of user time from each step's log).

| Step | 3 threads, stock global route | 4 threads, no global pin access |
|---|---|---|
| synthesis, floorplan, placement, clock tree | about 5 | about 5 |
| global route (pin access) | 10.0 (8.7) | 1.5 |
| detailed route (pin access) | 69.6 (8.7) | 68.9 (8.5) |
| fill, final report, timing at three corners | about 6 | about 6 |
| whole script (flow_cpu_s) | 90.9 (36.8 minutes of wall time) | 89.3 (29.4 minutes) |

Detailed routing is the cost. Its first two passes are full passes over the block at about 24 CPU-minutes each, with 2,307 and 2,348 violations after the first (mostly end-of-line keep-out, shorts and spacing on M2 at the cells' pins), and later passes take 10 to 20 CPU-minutes together. A run on 8 threads alone on the machine (flow/run.sh at 423aa59) had been recorded at 40 CPU-minutes in all, with passes of 9 and 10 CPU-minutes, but the run in CI below took 21 CPU-minutes for the first pass alone on eight threads.

The block is 10,692 cells after routing, of which 1,535 are the kit's flop with asynchronous set and reset and 1,540 are the tie cells that hold each flop's unused set input. The word transfers between clocks hold 664 of the flops (holding and destination words of the four lanes' configuration and status, and the DLL's).

## Fix

Pin access now runs once. The stock flow computes it before global routing and again at the start of detailed routing, in a separate session, so detailed routing now takes the access points that the first pass left in the database (`-no_pin_access` in DETAILED_ROUTE_ARGS, flow/config.mk). A run with that setting (flow/run.sh by hand on four threads, beside another flow) routed exactly as the stock run did, with the same violations after each pass and the same figures (route violations 0, setup slack +149.34 ps at slow, hold +15.17 ps at fast), and its detailed routing had no pin access pass. A first attempt that skipped the pass before global routing instead saved as much, but changed the global routes and took one more detailed pass. In CI's fresh clone of ef66d2a the flow ran on four threads beside four ngspice slots and took 36.4 minutes and 98 CPU-minutes, and in those 36 minutes the benches beside it finished none of their corners, so that run was stopped after 38 minutes. The flow now asks for eight slots at the top of the queue and runs first and alone. A first try at that (90eaba8) took its slots one by one from the queue, and held seven idle for 14 minutes behind the loop bench's chain at tt, whose runs outrank it; it now takes the first slot from the queue and then whichever slots are free at that moment. In CI's fresh clone of c083c12 it took all eight at the start and ran alone in 19.5 minutes and 75 CPU-minutes (flow_cpu_s 4,519), with the same figures. Its detailed routing took 21 CPU-minutes for the first pass alone on eight threads, as much as beside other runs, so the block's size sets the cost and the machine's load adds little. Synthesis, placement, the clock tree and the reports run on one or two threads for about 9 of the 19.5 minutes, while the flow holds every slot.

The flow was run again by hand at 58e0d59 on eight threads with the machine otherwise idle (flow/run.sh with FLOW_KEEP=1). It took 10.8 minutes and 43 CPU-minutes (flow_cpu_s 2,600) with the same figures, so the same steps took 1.7 times the CPU in CI's run of c083c12. By step, in CPU-minutes: synthesis to the clock tree 4.5, global routing 4.7 (its pin access pass on several threads), detailed routing 31.9 (passes of 12.1, 11.9, 5.2 and 2.0, the first two over the whole block), fill and reports 1.2, the timing at three corners about 1. Detailed routing again from the same global routes on four threads took 11.6 CPU-minutes for its first pass, 4 % less than on eight, so the thread count is no lever.

The steps on one or two threads now hold one slot. Routing takes three more from the queue at the flow's priority and gives them back when it ends (flow/run.sh at 812ae71, FLOW_THREADS=4 in sign-off). A run by hand with a second script holding five slots for its first seven minutes took 18.1 minutes, 3.5 of them waiting for the last routing slot, and 39 CPU-minutes (flow_cpu_s 2,347), with the same figures. Placement and the clock tree took half their CPU on one thread (global placement 38 CPU s against 77) in the same wall time.

The budget is still missed: 39 CPU-minutes on a quiet machine against 30, and 75 in CI's slower run of c083c12. Detailed routing alone is 30 CPU-minutes, so the block itself must shrink by about a third. The levers left are in the logic: a configuration register that the bus cannot write while a transfer is pending needs no second holding copy, and a status read that asks the lane for a snapshot needs no destination copy, which together would remove about a quarter of the flops. They change the bus timing and the logic bench, and are not built.
