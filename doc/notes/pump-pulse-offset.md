# Pump pulse offset over settings and levels

## 1. Cause

With up and dn pulsing together, the pump bench reads the drift of vctrl as an offset in picoseconds at the mid-window current of each setting. The pump bench prints that offset at each of the three start levels (offset_sN_vLL_ps). The table gives the pump as it stands, in ps.

| Corner | Setting | 0.3 vdd | 0.5 vdd | 0.7 vdd |
|---|---|---|---|---|
| tt | 0 | −2.49 | −2.41 | −3.40 |
| tt | 1 | −0.58 | −0.05 | −0.65 |
| tt | 2 | −0.09 | +0.50 | −0.14 |
| tt | 3 | +0.08 | +0.52 | −0.15 |
| ss | 0 | −0.94 | −1.14 | −3.72 |
| ss | 1 | +0.69 | +0.60 | −1.21 |
| ss | 2 | +1.06 | +0.76 | −0.87 |
| ss | 3 | +1.04 | +0.48 | −1.09 |
| ff | 0 | −3.29 | −2.76 | −3.08 |
| ff | 1 | −1.44 | −0.54 | −0.60 |
| ff | 2 | −0.94 | +0.02 | −0.10 |
| ff | 3 | −0.65 | +0.25 | +0.01 |

To separate the terms, the bench's pulse decks at settings 0 and 3 were rerun by hand with a 0 V source in series with each of the four steering switches, and the charge through each was integrated over cycle 10. The charge that a path delivers in a cycle is I·w + q, where I is its source current, w its effective pulse width and q a fixed charge. Two settings give w and q for the up path and for the dn path. The offset at any setting is then close to (w_up − w_dn) + (q_up − q_dn)/I, although the bench reads settings 1 and 2 at ss up to 1 ps away from that estimate.

The table gives both terms. A positive q_up adds charge to vctrl, and a positive q_dn takes charge from it.

| Corner | Level | q_up, aC | q_dn, aC | q_up − q_dn, aC | w_up − w_dn, ps |
|---|---|---|---|---|---|
| tt | 0.3 vdd | +44 | +120 | −76 | +1.10 |
| tt | 0.5 vdd | −6 | +80 | −86 | +1.60 |
| tt | 0.7 vdd | −70 | +27 | −96 | +1.05 |
| ss | 0.3 vdd | +38 | +89 | −50 | +1.89 |
| ss | 0.5 vdd | +21 | +63 | −42 | +1.14 |
| ss | 0.7 vdd | −42 | +24 | −65 | −0.03 |
| ff | 0.3 vdd | +45 | +151 | −107 | +0.37 |
| ff | 0.5 vdd | −26 | +95 | −121 | +1.36 |
| ff | 0.7 vdd | −95 | +31 | −125 | +1.15 |

The fixed charge sets the offset at setting 0, where −86 aC over 21 µA is −4.1 ps at tt. It comes from the steering switches. Each path's share follows the overdrive of its own switches, which rises with vctrl for the pmos pair and falls for the nmos pair, and it scales with their fins. Hand runs at tt in the middle of the window gave the sensitivities below for each fin added:

- nmos dump switch: q_dn rises by 10 aC.
- nmos main switch: q_dn falls by 4 aC.
- pmos dump switch: q_up rises by 6 aC.
- pmos main switch: q_up falls by 11 aC.

Cdummy at 100 or 140 fF instead of 40 fF changed q by less than 3 aC at tt, so the dummy node's capacitance plays no part. The width term is the pulse width difference that the skewed up inverter was meant to remove. Its spread over the window at ss (1.9 ps from 0.3 to 0.7 of vdd) is several times that at tt, and the two terms together must stay inside ±1 ps at all four settings. With the width term at zero, q_up − q_dn must stay within about 21 aC at tt, 17 aC at ss and 29 aC at ff, which is 1 ps at setting 0's current.

## 2. Attempts

The table lists what was run. Worst is the largest offset over the four settings and three levels. Match is the worst up/dn match over the control window at setting 3, where it is largest, and it reads 0.90, 2.98 and 1.19 % for tt, ss and ff before any change. Replica switch devices stayed at a quarter of the main switches in every row. Every row kept 37 transistors, and the preset took vctrl to 0.95 of vdd in 1.30 ns at tt, 2.29 ns at ss and 0.77 ns at ff in every full run.

| Attempt | Change | Worst tt, ps | Worst ss, ps | Worst ff, ps | Match ss | Other |
|---|---|---|---|---|---|---|
| 1a | switches at 16 (pmos) and 12 (nmos) fins, main and dump alike | 1.96 | 2.81 | not run | 5.05 % | dn flatness at ss 9.98 % |
| 1b | switches at 20 (pmos) and 16 (nmos) fins | 1.64 | 1.89 | 1.61 | 3.67 % | dn flatness at ss 8.29 % (7.38 % before) |
| 1c | switches at 16 and 16 fins, up inverter pull-up 10 fins, dn inverter pull-down 12 fins | not run | 1.29 | not run | 5.07 % | |
| 2a | pmos dump switch at 36 fins, main at 24 | 3.37 | 4.22 | 3.09 | 2.99 % | DC currents unchanged |
| 2b | nmos dump switch at 14 or 12 fins, main at 20 (pulse decks only) | 2.8 | 3.1 | 2.5 | not run | DC path unchanged |
| 3 | 1b with dn inverter pull-down 12 fins and dn pass-gate nmos 3 fins | 1.87 | 1.92 | 2.46 | 3.67 % | |

Smaller switches cut the fixed charge in proportion, but the drop across them eats the headroom that the sources need at the ends of the window at ss, as in the design note "Pump match at the slow corner". At 16 pmos fins the match at ss passes 5 %. Attempt 1b gave the lowest worst case within the match, flatness and preset limits, but it is not adopted. It moves points that were inside ±1 ps outside (ss setting 2 at 0.3 of vdd from +1.06 to +1.89 ps, tt setting 2 at 0.5 of vdd from +0.50 to +1.24 ps) and it spends match and flatness margin at ss.

A dump switch of another size than its main switch leaves the DC currents alone and moves q as the sensitivities above predict. The source node then sits at a different voltage in the two steering states, and the width term at ss and 0.7 of vdd fell by 2.8 ps with the pmos dump at 36 fins, so the worst case got worse.

The switch drivers were varied at tt on the pump as it stands (up inverter pull-down at 1 and 4 fins, pull-up at 5, dn inverter devices at 2 to 16 fins, pass-gate devices at 1 to 16 fins) and at ss on the switch sizes of attempt 1c (up inverter pull-up at 10 and 12 fins). Each change moved the width term by up to 3 ps and q by 40 aC or less, except the up inverter's pull-down at 1 fin. That cut q by 65 aC at 0.5 and 0.7 of vdd, left it unchanged at 0.3, and made up 2 to 3 ps narrower. A faster dn inverter pull-down with a weaker dn pass-gate nmos flattened the width term over the window at ss by about 0.5 ps, but it also shifted it down at ff, which is attempt 3.

## 3. Result

The offset is still out after three attempts, and the pump is left as it was. Attempt 1b gave the best figures, listed below in ps.

| Corner | Setting | 0.3 vdd | 0.5 vdd | 0.7 vdd |
|---|---|---|---|---|
| tt | 0 | −0.81 | −0.66 | −1.64 |
| tt | 1 | +0.50 | +0.96 | +0.32 |
| tt | 2 | +0.77 | +1.24 | +0.53 |
| tt | 3 | +0.83 | +1.10 | +0.35 |
| ss | 0 | +0.64 | +0.74 | −1.71 |
| ss | 1 | +1.72 | +1.73 | −0.05 |
| ss | 2 | +1.89 | +1.60 | −0.06 |
| ss | 3 | +1.76 | +1.15 | −0.48 |
| ff | 0 | −1.61 | −1.16 | −1.59 |
| ff | 1 | −0.39 | +0.39 | +0.19 |
| ff | 2 | −0.13 | +0.67 | +0.41 |
| ff | 3 | +0.02 | +0.74 | +0.36 |

Two things remain. The fixed charge is two to three times larger at ff than at ss, while the sizes that cancel it are fixed. The width term at ss moves by 1.9 to 2.8 ps over the window in every variant tried, and no driver change flattened it without shifting the other corners.

A full pump bench run took 56 to 76 CPU s at each corner. The hand runs of the six pulse decks at settings 0 and 3 took 20 to 40 CPU s each, and about 90 of them were run.
