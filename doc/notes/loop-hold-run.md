# Hold run judged before it settled

The loop bench's hold run started the whole deck from the lock run's final vctrl, with every other node at zero, armed the detector in cycle 3.5 and judged cycles 8 to 18. At ss its error moved from -7.0 to -5.5 ps across the judged cycles, heading for the lock run's -5.3 ps, and at tt from -4.2 to -3.0 ps. The static phase error took the worse of the two runs, so the ss figure (6.30 ps) was the mean of a loop still settling.

Cause: the start from zero moved vctrl before arming, and at ss, where beta about the settled error is near 0.11, ten cycles were not enough to recover.

Fix: lock and static error now come from the lock run's 32 settled cycles alone. The hold run gives power and the lane figures, and prints its drift (the least-squares change of the error over its judged cycles). To make that drift small, the hold run starts from the lock run's last node voltages, which the lock run writes with wrnodev after stopping on a whole cycle. The attempts are listed in the table, each a hold run from the same lock run state at 2 ps maximum step, with its drift and its own static error. The lock run's static error is 3.10 ps at tt and 5.46 ps at ss.

| Start of the hold run | Drift tt | Drift ss | Static error tt | Static error ss |
|---|---|---|---|---|
| vctrl only, armed in cycle 3.5 (before, move from the first to the last judged cycle) | 1.2 ps | 1.5 ps | 3.46 ps | 6.30 ps |
| all nodes, armed from the start | 0.18 ps | 3.43 ps | 3.14 ps | 7.55 ps |
| all nodes, vctrl lowered by its first-point step, armed in cycle 3.5 | -0.26 ps | -0.32 ps | 3.00 ps | 5.32 ps |
| all nodes, vctrl shift before arming measured by a probe run, armed in cycle 3.5 | 0.04 ps | 0.24 ps | 3.10 ps | 5.62 ps |
| as above, armed in cycle 5.5 | -0.03 ps | -0.04 ps | 3.08 ps | 5.45 ps |

The state cannot be carried over exactly. uic starts the BSIM-CMG models' internal nodes at zero, and an .ic on one of them is ignored as a non-existent node. The line's first edges then come 30 and 10 ps late at ss (75 and 20 ps at tt), and take about five cycles to recover. With the detector armed from the start, the pump stored those edges as a 29 mV rise of vctrl at ss. vctrl also steps by 4.4 mV at the first time point and falls by a similar amount at a pump pulse in the first cycle, so a correction for the first step alone started vctrl 5 mV low. A start through an operating point (.ic without uic) was also tried on a shortened deck, but gmin stepping failed and the run was stopped after 10 minutes.

The bench therefore arms the hold run's detector in cycle 5.5, after the line has recovered. A probe run of the hold deck up to the arming time measures how far vctrl moves before arming (3.6 mV at tt, -0.07 mV at ss), and the hold run starts vctrl back by that shift. The probe covers 5.5 cycles of the whole deck and costs about 105 CPU seconds a corner.
