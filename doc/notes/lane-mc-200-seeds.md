# Lane duty over 200 seeds

make lane-mc200 ran lane_mc at ss with 200 seeds (bench/run.sh lane_mc ss mc_seeds=200 mc_jobs=8 at 958222a, schematic, in 1 hour 58 minutes beside other runs at the lowest slot priority, 14,966 CPU s in ngspice). Every seed ran and trimmed both pairs from its comparators' decisions. The judged period starts midway between output edges, at 187.5 ps (design note "lane_mc periods that began on an edge").

The table gives the figures, both dither codes of every seed counted, beside those of the 8 seeds that CI runs (CI's fresh clone of 4096b3d).

| Figure | 200 seeds | 8 seeds |
|---|---|---|
| duty_min_pct (mean less three sigma, lowest output) | 48.42 (out1) | 47.93 (out1) |
| duty_max_pct (mean plus three sigma, highest output) | 51.69 (out3) | 51.78 (out3) |
| out1 mean and sigma, % | 49.998, 0.525 | 49.64, 0.57 |
| pair 0/2 sum mean and sigma, % | 100.14, 0.23 | 100.13, 0.21 |
| pair 1/3 sum mean and sigma, % | 100.12, 0.27 | 99.89, 0.27 |
| trim codes reached, pair 0/2 and 1/3 | -7 to 7, -6 to 6 | -6 to 4, -4 to 1 |

Over 200 seeds both duty rows hold at ss, duty_low with 0.42 % to spare. The 8 seeds of CI sit low: their out1 mean is 0.36 % below the 200 seeds' and their pair 1/3 sum 0.23 % below, both within what 8 draws give, so the CI figure misses by 0.07 %. The spread is mostly the trim step: one code moves each output of a pair by about 1 % at ss, and counting both dither codes puts about 0.5 % of sigma into every output.

## With the half-code trim

make lane-mc200 ran again after the trim moved to half codes (bench/run.sh lane_mc ss mc_seeds=200 mc_jobs=8 at 55a1c36, schematic, 1 hour 42 minutes beside CI's sign-off run at the lowest slot priority, 18,860 CPU s in the seed runs). Every seed ran and trimmed both pairs from its comparators' decisions (design note "Duty trim in half codes").

| Figure | Half-code trim, 200 seeds | Whole-code trim, 200 seeds |
|---|---|---|
| duty_min_pct | 49.07 (out1) | 48.42 (out1) |
| duty_max_pct | 51.05 (out3) | 51.69 (out3) |
| output sigma, % | 0.31 to 0.32 | 0.525 (out1) |
| pair 0/2 sum mean and sigma, % | 100.16, 0.23 | 100.14, 0.23 |
| pair 1/3 sum mean and sigma, % | 100.14, 0.27 | 100.12, 0.27 |
| trims reached, pair 0/2 and 1/3 | −14 to 14, −12 to 12 half codes | −7 to 7, −6 to 6 codes |

The output sigma fell by the share that the dither's quantisation had held, and the pair sums, which trim does not move, are unchanged. Both rows hold at ss with 1.07 and 0.95 % to spare.
