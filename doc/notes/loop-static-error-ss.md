# Static phase error at the slow corner

The static phase error limit of 4 ps is met at tt and ff and missed at ss. Three attempts are recorded here, each a closed-loop run at 3.2 GHz on the schematic.

| Attempt | Detector inputs | tt | ss | ff |
|---|---|---|---|---|
| 1 | in_n and line_out direct | 14 ps | not run | not run |
| 2 | through two tap buffers (dll_tapbuf) | 3.5 ps | 6.3 ps | 1.6 ps |
| 3 | through two light buffers (2-fin first inverter, 3-fin second) | not run | 10.0 ps | not run |

Attempt 1 is the loop bench's first run at tt, attempt 2 the loop bench at each corner (worse of its lock and hold runs), and attempt 3 a DLL-only run at ss started near lock and judged over 16 cycles. In every case the line output settles early against in_n.

Cause: the loop aligns the two edges after the detector's input stages, whose delay depends on the input edge. in_n comes from the input buffer with a sharp edge, and line_out from a starved stage with an edge two to three times slower, more so at ss. The pump and detector alone add 0.3 ps at tt and 1.4 ps at ss (pump bench). A lighter buffer made the slope dependence worse.

Status: attempt 2 is in the design. The row stays in signoff/pending with its figure. The likely fix is to give in_n an edge like the line's (an input buffer whose output stage is starved from the replica bias, as the stages are) so that the detector compares like with like. That also evens the first stage's delay against the others, which the line bench shows as the largest tap spacing error.
