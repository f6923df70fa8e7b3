# Loop bench: DLL tables at ff took their lags in another band

With the line characterised in the loop's own band alone, the line bench took its lock run, the ramp lag and the bias lag in that band. At tt this is band 1 in both ways, and the DLL tables equal the full ones byte for byte. At ff the loop runs band 2, but the full tables take the lags in band 3, the band nearest T/2 mid-window.

## Cause

The ramp lag holds the offset between the chirped ramp's spans and the held 3.2 GHz run as well as the replica's lag, so it depends on the band it is taken in. The table below gives the line bench's tables mode at ff in each band.

| Figure | Lags in band 3 (full tables) | Lags in band 2 |
|---|---|---|
| ramp_lag_ps | -99.17 | 29.09 |
| bias_lag_ps | 209.24 | 218.39 |
| band 2 table, vctrl of its first row, V | 0.2052 | 0.1944 |

`kpmodel step` from the ff preset (band 2, pump setting 1, vctrl at vdd, armed in cycle 49) on the two sets of tables gave errors up to 2.11 ps apart, 3.0 % of the 70.2 ps start error, so model_error_pct at ff could have moved by up to 3 points.

## Fix

With SIGNOFF_TABLES_BAND the line bench sweeps the loop's band and the next slower one (band 3 with band 2) and takes the lags in whichever is nearest T/2 mid-window, as in the full tables. That band is band 1 at tt, band 0 at ss and band 3 at ff. In the tables mode at ss and ff, and in the loop bench at tt, the two bands' tables, both lags and the bias table came out identical to those of the full tables. The extra sweep costs about 8,400 time points (50 to 90 CPU seconds) a corner.
