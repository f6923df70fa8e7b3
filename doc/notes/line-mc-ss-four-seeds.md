# Tap spacing over four seeds at the slow corner

The line_mc bench (`bench/line_mc.sh`) was run on the schematic at ss with four seeds and two runs at once (`bench/run.sh line_mc ss mc_seeds=4 mc_jobs=2`). The dll level is the one with four line stages, without stage 0. The loop ran in band 0 with pump setting 3 at 3.2 GHz, and every one of the 598 transistors carried its own threshold draw. The tap spacing row misses its limit by a wide margin.

## 1. Figures

The table gives each seed's spacing errors, from tap k to tap k+1 less T/8, over the eight judged cycles. Spacings 0 and 4 are the wraps, from the complement chain to the true one and back.

| Spacing | Seed 1 (ps) | Seed 2 (ps) | Seed 3 (ps) | Seed 4 (ps) | Mean (ps) | Sigma (ps) | \|Mean\| + 3 sigma (ps) |
|---|---|---|---|---|---|---|---|
| 0 | −6.67 | −12.70 | −7.01 | −4.59 | −7.74 | 3.47 | 18.16 |
| 1 | 1.12 | 2.09 | 0.68 | 0.79 | 1.17 | 0.64 | 3.09 |
| 2 | −9.74 | −4.42 | −9.27 | −6.86 | −7.57 | 2.45 | 14.92 |
| 3 | 17.40 | 15.01 | 12.36 | 12.96 | 14.43 | 2.28 | 21.29 |
| 4 | −11.40 | −11.46 | −3.05 | −5.12 | −7.76 | 4.32 | 20.73 |
| 5 | 1.63 | 0.10 | 0.45 | −0.93 | 0.31 | 1.05 | 3.48 |
| 6 | −10.90 | −6.25 | −9.19 | −6.88 | −8.31 | 2.14 | 14.74 |
| 7 | 18.57 | 17.64 | 15.10 | 10.63 | 15.48 | 3.55 | 26.14 |

spacing_3sigma_ps is 26.14 ps (spacing 7, tap 7 to tap 0), against the specification's 4 ps. Four seeds give only a rough sigma, but the mean alone is over 14 ps on spacings 3 and 7. Those are the delays of stage 4, which carries the detector and sampler loads. An earlier nominal run of this bench without mismatch, settled for 61 cycles at a 2 ps step, gave the same pattern: −8.68, 0.18, −7.14, 15.37, −8.06, 0.01, −6.93 and 15.24 ps for spacings 0 to 7. The worst vctrl drift over the judged cycles was 0.66 mV.

## 2. Run time

Each count of the table is the transistors of the deck times its accepted time points. The budget is that count times 40 us, and the CPU is the user time that the run measured.

| Run | Transistors | Time points | Budget (s) | CPU (s) |
|---|---|---|---|---|
| nominal, 22 cycles | 550 | 2570 | 56.5 | 55.8 |
| pull, seeds 1 to 4, 15 cycles each | 550 | 1758 | 38.7 | 44.1, 46.3, 46.3, 45.8 |
| judged, seeds 1 to 4, 19 cycles each | 598 | 2222 | 53.2 | 52.2, 46.7, 63.2, 74.6 |

The four seeds took 475 CPU seconds in all. Sixteen seeds come to a budget of 1527 s (25.4 CPU minutes), and no single run comes near 15 minutes. The measured CPU ran above the budget while other simulations shared the machine.

## 3. Repeat and step checks

Seeds 1 and 2 were run a second time in a separate call of the bench (`mc_seeds=2`, with the first call's nominal vctrl of 0.3093791 V given as `vctrl`). Their netlist copies, waveform files and tap figures were identical byte for byte to those of the first call. Seeds 1 and 2 differ from each other (spacing 0 is −6.67 and −12.70 ps).

The judged runs of seeds 1 and 2 were also repeated by hand with a 2 ps maximum step in place of 3 ps. No spacing moved by more than 0.16 ps.
