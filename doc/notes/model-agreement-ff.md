# Model settles faster than the transistors at ff

## Cause

The loop bench at ff (band 2, setting 3, vctrl from 0.8 of vdd) gives model_error_pct = 34.4 against the limit of 20, while tt gives 18.6 and ss 11.5. From the first compared edge the lock run's error goes -62.7, -60.6, -55.5, -46.8, -35.3, -23.0 ps and then overshoots to +2.4 ps, while the model goes -57.6, -51.3, -40.2, -26.3, -13.8, -6.0 ps and settles without overshoot. The largest gap is 21.6 ps, on the fifth compared edge.

The model sets each edge's span from vctrl at its launch. In the circuit the replica and the stage bias follow vctrl with a lag, which the line bench measures as ramp_lag_s (310 ps at tt, about one period at 3.2 GHz). With a beta of 0.47 at ff the loop moves most of its error in the first few cycles, so a one-cycle lag slows its start and makes it overshoot, as in a second-order loop. At tt and ss, where beta is 0.27 and 0.19, the same lag costs less. The start gap (62.7 against 57.6 ps) adds to it and comes partly from the span table, which ends about 0.02 of vdd below the 0.8 of vdd preset.

## Fix

Not made. The model needs the bias lag, as a first-order filter between vctrl and the span with the line bench's measured lag, and the line bench's span table must reach the preset vctrl. The row stays open at ff until then.
