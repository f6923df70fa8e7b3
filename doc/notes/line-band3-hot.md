# Delay line: band 3 short of T/2 at ff, 0.735 V and 100 °C

## 1. Cause

At 0.735 V the fast devices run faster hot than cold at the slow end of the lock window. Band 3 (6 and 12 fF switched in) held at 0.3 of vdd and 2.5 GHz on the dll level's line, with its trunk and selector loads, spanned 210.8 ps at 0 °C and 189.3 ps at 100 °C (held deck by hand, schematic), against the 200 ps of T/2, while band 3's fast end moves the normal way. The line bench at ff with 100 °C (`signoff sim signoff/kinphase.toml line --corner ff --at temp=100` at ab9c571, schematic) read f_min_ghz 2.69, and the model bench at the same condition (`bench/run.sh model ff temp=100` at ab9c571, tables from the schematic) read 14 lock failures at 2.5 to 2.6 GHz, each a calibration failure in band 3.

The replica's current at 0.3 of vdd hardly moves with temperature: a DC run at ff gives 36.7 µA at 0 °C and 36.8 µA at 100 °C, as the near-threshold vctrl input device rises from 4.5 to 7.6 µA and the floor device falls from 32.2 to 29.3 µA. The keepers add a little (without them band 3 drops 21.8 ps from 0 to 100 °C, against 26.3 ps with them, on the mended line). The rest lies in the stages' switching at the slow, starved edges of that end of the window, and was not traced further.

No sign-off corner held this case. The ff corner is at 0 °C, the crossing runs heated the fast devices only at 0.665 V, and the line bench's drift runs are held at 3.2 GHz mid-window. range_low_hot and band_overlap_hot now hold the line bench at ff with 100 °C, and the crossing runs carry fast_hot_high.

## 2. Attempts

1. A binary unit of 8 fF (8 and 16 fF) gave band 3 215 ps at ff and 100 °C, but band_overlap at ss fell from 29.5 to 8.15 %, since a larger first step parts bands 0 and 1 where the tuning ratio is least (1.65 at ss). Two binary units cannot make band 3 large without widening a step below it.
2. A third capacitor of 6 fF a side that joins only in band 3, switched by b0 onto the b1 switch, with the b1 switches at 24 fins and the new switch at 8, gave band 3 215 ps, but slowed band 0 at ss by 2.9 % (105.1 to 108.1 ps at 0.7 of vdd), through the junctions and wire of the floating switch nodes.

## 3. Fix

The third capacitor stays, with the b1 switches at their 16 fins and the band-3 switch at 4 fins, so that its drain adds little where it floats (bands 0 to 2). Band 3 carries 24 fF, and the held deck gives 213.2 ps at ff and 100 °C, 239.5 ps at ff and 0 °C, and band 0 at ss 107.0 ps (1.8 % slower). The line and model benches by hand at afd0a83's design (schematic) give the figures below.

| Condition | f_min_ghz | f_max_ghz | overlap_pct |
|---|---|---|---|
| tt | 1.364 | 6.093 | 50.8 |
| ss | 0.997 | 4.670 | 30.0 |
| ff | 2.075 | 7.544 | 60.5 |
| ff, 100 °C | 2.359 | 7.232 | 46.3 |

The model bench at ff and 100 °C reads no lock failure and a lock time of 1.156 µs. Band 3's line gain grows with its capacitor, so pump setting 0, which the product's table gives band 3, now holds beta inside 0.05 to 0.5 over the lock window at tt and ff (line bench by hand).
