# Line bench: CPU over six minutes at the slow corner

## Cause

The line bench gained the pump's DC table and two held drift runs at 0 and 100 °C, and its ramps were cut to 16 clock cycles from 0.25 to 0.79 of vdd to pay for them. With every run at a 1 ps maximum step it still took 307 CPU seconds at tt and 377 at ss, over the 360 allowed a corner. The four band sweeps alone took 215 s at tt and 267 s at ss, at about one accepted point a picosecond.

## Fix

The band sweeps run at a 2 ps maximum step, and a sweep that aborts is run again at 1 ps. The held runs (lock and drift) stay at 1 ps. The sweeps then take about 0.6 points a picosecond, and the bench takes 228 s at tt and 246 s at ss. The figures barely move, as the table shows.

| Figure | tt, sweeps at 1 ps | tt, sweeps at 2 ps | ss, sweeps at 1 ps | ss, sweeps at 2 ps |
|---|---|---|---|---|
| f_min_ghz | 1.4936 | 1.4938 | 1.0876 | 1.0876 |
| f_max_ghz | 5.7595 | 5.7564 | 4.4495 | 4.4476 |
| overlap_pct | 55.22 | 55.19 | 32.83 | 32.81 |
| ramp_lag_ps | 313.7 | 315.2 | 287.1 | 287.5 |
| vctrl_drift_mv | −32.53 | −32.53 | −30.62 | −30.62 |
| CPU, s | 307 | 228 | 377 | 246 |

Band 0's spans at the two steps agree within 0.06 ps at every sample.
