# Delay line: systematic tap spacing with stage 0

## Cause

With stage 0 and equal stage loads, the line bench at tt (band 1, 3.2 GHz, corrected to the vctrl where line_fb and line_ref rise together) gives stage delays of 40.2, 41.3 and 39.1 ps for stages 2 to 4 and 35.7 ps for stage 1. The two wrap spacings (tap 4 to 5 and tap 0 to 1) carry stage 1's delay and sit 3.3 ps short of T/8 (39.1 ps), and stage 3's spacing is 2.3 ps long. Before stage 0 was added the largest error was 4.7 ps at tt and 10.2 ps at ss. The wrap spacings now sit 2.5 ps short at ss (band 0) and 3.4 ps short at ff (band 3). The budget for the systematic part is 0.5 ps.

Stage 1's input is stage 0's output, which has the same load as every other stage output, so the shortfall is not a load imbalance. Seven variants of the dll level were run on the held 3.2 GHz deck, four at ff in band 3 and three at tt in band 1:

| Variant | Result |
|---|---|
| second starved stage ahead of stage 0, bare outputs | stage 1 still 3 ps short |
| the same stage with full stage loads on its outputs | stage 1 still 2.4 ps short |
| dummy stage loaded as a line stage, with a second dummy after it | stage 2 became 3 ps faster than stage 3 |
| three dummy stages after stage 4 | stage 2 became 4 ps faster, the others moved by 1 to 1.5 ps |
| 200 fF from vbn and from vbp to their rails | stages 2 to 4 within 1.3 ps of each other, stage 1 still 4 ps short |
| 5 kohm and 50 fF between vbn, vbp and each stage's starving gates (tt) | spacings alternate between 38 and 43 ps |
| 400 fF from vbn and from vbp to their rails (tt) | largest error about 2.5 ps at lock, and the line 15 to 20 ps slower at the same vctrl |

A stage's delay therefore depends on which other stages switch while its edge is in flight. The starving devices' drains swing at every edge and couple into vbn and vbp through their gate capacitance, so a stage that switches beside another (stage 1 beside the dummy, stage 4 beside stage 0) runs faster than one that switches alone. The same kicks, rectified, speed the whole line up, which is why the span also depends on the clock period by several percent and why the line slows when the bias is decoupled. The shape of stage 0's input edge accounts for at most about 1 ps of the remainder. The mechanism is inferred from these runs and has not been isolated.

## Status

No variant is adopted. The spacing error stays above its budget. A local filter behind each stage's starving gates made it worse, because each stage then feels its own kick on its next edge. A decoupling capacitor of 400 fF took the error only from 3.3 to about 2.5 ps and slows the replica, so it was not adopted either. The likely fix left is a line in which every stage has the same neighbours in time. Both need their own sizing runs.
