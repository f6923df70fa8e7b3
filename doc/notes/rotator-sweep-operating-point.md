# Rotator sweep decks without an operating point at ss with doubled wire loads

## Cause

In make wire2x at 4096b3d both sweep decks of the rotator bench at ss with doubled wire loads stopped before their first time point, at the 3 ps and at the 2 ps step alike: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice named xdll.xline.vbn. The DLL-only pre-run of the same bench solved, and the same decks at cd999ff, before the interleaver's select flops gained their clocked inverters, solved. In the sweep decks the lane is unpowered at the operating point, so its nodes sit at zero volts behind transistors without bias, and the sixteen new nodes between the clocked inverters' series devices add to those with almost no conductance.

## Fix

A probe of the first sweep deck with `.options rshunt=1e12` (a 1 Tohm resistor from every node to ground, 0.7 pA at vdd) solved its operating point by source stepping, while more gmin and source steps without the shunt still failed. The bench now repeats a run whose operating point fails at both steps with that shunt, prints runN_run_shunt = 1 for it, and keeps every other run as it was, so the decks of the sign-off runs are unchanged.
