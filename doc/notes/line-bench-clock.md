# Line bench: span beyond half a period

## Cause

The first line bench clocked every band at 3.2 GHz. In the slow bands the span reached 300 to 600 ps, well past T/2, and with the starved edges lasting more than half of that the stage outputs no longer reached the rails. The line then either collapsed, with stage 4 stuck high, or returned spans that depended on the clock period. Such a span is never a lock condition, because the loop holds the span at T/2.

## Fix

Every point of the sweep is clocked with a period of 2.4 spans of the faster point before it, after a probe run at the fast end of the band. Every judged span is then below T/2, and the bench fails if one is not. The span still depends a little on the clock (about 5 % between 1.25 and 4.2 GHz at the fast end of band 0 at the slow corner), and the 3.2 GHz run lands within 1 ps of T/2 at every corner. The tap spacings and the power are taken in a separate run at 3.2 GHz, at the vctrl that puts the span at T/2.
