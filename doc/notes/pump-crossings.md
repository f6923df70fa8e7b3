# Pump at the corner crossings

## Cause

The pump bench was run at the five crossings of `make crossings`. The pump's currents are set by the resistor in dll_bias, so the passive scale moves them against the devices. Two figures miss.

The up and dn match over the control window reads 5.28 % at setting 3 at ss with rscale and cscale 0.8 (ss_low_passives), against 5 %. It is worst at 0.8 of vdd (0.532 V), where the up current droops. The lower resistor raises setting 3 from 62.3 µA at ss to 82.5 µA, and the up source and its switch need that much more drop in the 133 mV left above vctrl, which is the headroom limit of the design note "Pump match at the slow corner". Over the lock window the match is still 0.35 %, and the current flatness is 9.47 % against 10 %.

The pulse offset misses its 1 ps share of the static error at every crossing, as it does at tt, ss and ff (design note "Pump pulse offset over settings and levels"). The worst is setting 0 at ff with rscale and cscale 1.2 (ff_high_passives), at −4.05 to −5.31 ps over 0.3 to 0.7 of vdd against −2.76 to −3.29 ps at ff. The higher resistor lowers setting 0 from 28.9 µA to 20.8 µA, while the switches' fixed charge stays, so the offset grows as one over the current. The table gives the worst offsets in ps.

| Crossing | Setting 0 | Settings 1 to 3 |
|---|---|---|
| slow_cold | −3.39 | +1.03 |
| fast_hot_low | −3.05 | −1.11 |
| fast_hot_high | −2.95 | −1.03 |
| ss_low_passives | −2.46 | −1.61 |
| ff_high_passives | −5.31 | −1.50 |

## Fix

Not made, because no change inside one leaf mends both. The two misses pull the current in opposite directions: the match at ss_low_passives needs less current or more headroom at setting 3, and the offset at ff_high_passives needs more current at setting 0 or less switch charge. The line bench at ff_high_passives also wants more current at setting 3, since band 0's beta stands at 0.0511 there, just above 0.05 (design note "Delay line at the corner crossings").

A pump current set by a reference that follows the loop capacitor's spread, rather than by a lone resistor, would hold the currents, the offset's scale and beta against the passive scale, and is the likely mend. It changes dll_bias, the pump table of the logic and the model's tables, so it must be rerun on the pump, detector, line and loop benches at every corner and crossing.
