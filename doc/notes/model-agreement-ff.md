# Model settles faster than the transistors at ff

## Cause

The loop bench at ff (band 2, setting 3, vctrl from 0.8 of vdd) gives model_error_pct = 34.4 against the limit of 20, while tt gives 18.6 and ss 11.5. From the first compared edge the lock run's error goes -62.7, -60.6, -55.5, -46.8, -35.3, -23.0 ps and then overshoots to +2.4 ps, while the model goes -57.6, -51.3, -40.2, -26.3, -13.8, -6.0 ps and settles without overshoot. The largest gap is 21.6 ps, on the fifth compared edge.

The model sets each edge's span from vctrl at its launch. In the circuit the replica and the stage bias follow vctrl with a lag, which the line bench measures as ramp_lag_s (310 ps at tt, about one period at 3.2 GHz). With a beta of 0.47 at ff the loop moves most of its error in the first few cycles, so a one-cycle lag slows its start and makes it overshoot, as in a second-order loop. At tt and ss, where beta is 0.27 and 0.19, the same lag costs less. The start gap (62.7 against 57.6 ps) adds to it and comes partly from the span table, which ends about 0.02 of vdd below the 0.8 of vdd preset.

## Rerun with the current design

The loop bench at ff on the current design gives model_error_pct = 35.07, with a start error of 68.7 ps and the largest gap (24.1 ps) on the fifth compared edge. All attempts below are compared with that lock run by `kpmodel step` and `kpmeas compare`, as the loop bench does, on tables characterised at ff in the tables mode.

Three facts of that run change the cause given above.

1. The lag of the line's bias is real, but the ramp lag does not measure it. The ramp lag also holds the span's offset between the chirped ramp (a period of 2.4 spans) and the held 3.2 GHz run, and at ff it comes out negative (-167 ps on the sign-off ramp and -99 ps on the steeper ramp of the tables mode). Two vctrl steps of 0.03 of vdd in the held run give a time constant of 219 ps down and 200 ps up, and the lock run's spans follow its own vctrl through one pole of 200 ps to within 1.2 ps over its first five compared edges, where a span read from vctrl without the lag is up to 8 ps long.
2. The pump moves vctrl by less than the model's Icp·t/Cloop. The lock run's vctrl falls 79 mV for a 68.7 ps error, where 110 uA into 80 fF gives 94 mV. dn pulses alone into the dll level's vctrl load (loop capacitor, wire, pump and both replicas) see 88 fF at mid-window and 100 fF at 0.25 of vdd. The quasi-static load of the pump's and replicas' gates is only 4.6 fF at mid-window, so about half of the extra load appears only in pulses.
3. vctrl is not at 0.8 of vdd when the detector arms. It rises from its initial 0.588 V to 0.6545 V (0.89 of vdd) within 0.3 ns of the run's start and stays there until arming, so the model starts 0.067 V low.

## Attempts

The table below gives model_error_pct at ff against that lock run, each attempt adding to the one before, with the same attempt and no lag beside it. The tables reach vdd, so a start at 0.6545 V is read from the table rather than from its last row.

| Attempt | With the lag | Lag set to zero |
|---|---|---|
| Loop bench's own tables (to 0.796 of vdd), start at 0.588 V | no lag in the model | 35.07 |
| 1. Bias lag of 209 ps, tables to vdd, start at 0.588 V | 37.43 | 37.34 |
| 2. Load on vctrl from the pump's dn pulses | 29.58 | 30.54 |
| 3. Start at the vctrl measured at arming, 0.6545 V | 16.54 | 16.37 |

With the lag, the load and the measured start, the model's first four compared errors (-68.2, -66.1, -60.3, -49.0 ps) follow the lock run's (-68.7, -65.7, -59.8, -50.3 ps), where without the lag they fall faster (-68.2, -63.9, -55.5, -42.4 ps). The largest gap then falls on the fifth and sixth edges (-32.1 against -37.3 ps, and -14.1 against -22.9 ps), where vctrl passes 0.32 to 0.27 V. There the span table reads 2 to 5 ps long against the lock run's own spans, and 4.4 ps long at the locked vctrl (0.2778 V). The table's vctrl scale is set by the ramp lag in the lock band of the line bench (band 3 at ff), so band 2 keeps a static error of a few ps, and that error, not the lag, sets the largest gap.

## Fix

The model carries the bias as a first-order filter of vctrl whose time constant comes from the line bench's steps, and the pump's charge goes into the loop capacitor plus the load measured with dn pulses. The tables mode of the characterisation extends the span table and the pump table to vdd. On this lock run the row is met (16.5) when the model starts from the vctrl measured at arming, as the loop bench will once its lock run starts from the controller's preset, and stays missed (29.6) with the start at 0.8 of vdd. The ff row must be judged again on that loop bench. The remaining gap is the static error of the span table away from the line bench's lock band.

The same comparison against lock runs at tt (band 1) and ss (band 0) gives 16.47 and 10.42 with the start at 0.8 of vdd, and 7.57 and 5.16 with the start at the vctrl measured at arming (0.601 and 0.559 V). Without the lag and the load the tables of the current schematic give 21.45 at tt and 13.43 at ss from 0.8 of vdd, so the tt row would miss on its own tables without the load.

## Loop bench with the controller

The loop bench's lock run now starts from the DLL controller's preset, and the model from the vctrl measured at the arming edge with the controller's band and pump setting. By hand on the loop bench (controller preset of 8 cycles, band 1 setting 2 at tt, band 0 setting 3 at ss, band 2 setting 1 at ff) model_error_pct is 6.87 at tt, 5.52 at ss and 10.76 at ff, with the largest gaps of 4.1, 3.3 and 7.6 ps against start errors of 59.2, 60.5 and 70.9 ps. The row is met at every corner.
