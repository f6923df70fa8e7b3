# Duty filters slower than half a trim period

The first lane_duty filters were two RC sections of 100 kohm with 40 fF and 30 fF. The duty bench at tt gave 0.18 mV of ripple at 2.5 GHz, but the filtered difference took 49.0 ns to come within 5 % of a one-code step (vdd/64). The lane controller votes only in the second half of its trim period, which starts 64 ns after a trim step at 4.0 GHz, and at ss both the resistors and the capacitors grow by 20 %, which would have put the settling near 70 ns.

## Cause

The preamplifier's 384-fin input device loads the second capacitor with its gate and the Miller part of its drain capacitance, which together act as roughly another 30 fF. A ladder model with only the drawn capacitors had predicted 34 ns.

## Fix

The filters became 70 kohm with 40 fF and 20 fF. The table gives the bench's figures after the change.

| Corner | Settling to 5 % (ns) | Step missing at 64 ns (%) | Ripple at the 2.5 GHz sampling edge (mV) |
|---|---|---|---|
| tt | 30.3 | 0.16 | 0.54 |
| ss | 37.6 | 0.55 | 0.25 |
| ff | 23.0 | 0.02 | 1.21 |

The ripple keeps a margin of more than two to the 3 mV limit at ff, where the filters are fastest.
