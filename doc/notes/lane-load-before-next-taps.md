# Code loads that land while the next edge's taps rise

## 1. Cause

The design note "Late first edge after a code-bit-5 load" left the late first edge at codes 32, 64, 96 and 0 untraced. It does not need the DLL. A deck of the lane alone (1,826 transistors) on eight bench taps with 18 ps edges through 100 ohm, every register loading each cycle with every at vdd, each code bus through 1 kohm and changed three eighths of a period after its load edge as in the rotator bench, and every shifter stepped from 32k + 29 to 32k + 34, shows it at ss. It ran 1,896 time points in 92 CPU s. The first edge of code 32 came 9.5, 11.3, 9.5 and 8.4 ps late on s0 to s3 against the same code one cycle later, and 19.2, 22.3, 17.4 and 32.3 ps late with doubled wire loads.

The table gives shifter 0's signals over the load from code 31 to 32, each at half the supply and counted from s0's rise at code 31.

| Signal | ss, ps | ss, doubled wires, ps |
|---|---|---|
| out1 rises (the register's clock) | 101.3 | 105.3 |
| en_f rises | 123.3 | 132.4 |
| x5 rises | 134.0 | 144.8 |
| xb5 falls | 145.3 | 158.1 |
| sel_a1 falls | 154.4 | 174.3 |
| sel_a2 rises | 183.1 | 223.9 |
| tap 2 rises (new tap of selector A) | 187.0 | 162.0 |
| w0 falls | 225.2 | 270.0 |

From a tap's rise to s the selectors and interpolator take 129 ps at ss and 158 ps with doubled wire loads, more than a quarter period. The register loads on out_k+1, a quarter period after shifter k's edge, so the new tap 2 rises 86 ps (ss) and 57 ps (doubled wires) after the load edge, and the old tap 1 rises 39 ps before it. A load that changes bit 5 or 6 charges two inner nodes of the p-channel tap tree together with the new select line, and w0 settles at the end of a chain three links deep, so both landed as the new tap rose. A load that changes bit 4 alone leaves the tree's inner nodes charged, which is why codes 16, 48, 80 and 112 read within 1.2 ps. The lone shifter of bench/interp.sh clocks its register 0.8 of a period after tap 0, which at code 32 is about 38 ps after s rises instead of 101 ps, so the same path finishes in time there.

The DLL's taps make the deadline earlier still. In the rotator deck at ss with doubled wire loads, tap 0 passes 0.2 V 69 ps after out0 rises and half the supply 85 ps after it, so the old tap of a step from code 15 to 16 starts to conduct about 16 ps before its half-supply crossing.

Moving the load earlier is limited by the other direction of the step. On a step up across a tap, for example 15 to 16, selector A moves from tap 0 to tap 1 and selector B from tap 1 to tap 2, and the fifteen weight lines move every unit onto A. Since one select line serves A at tap i and B at tap i + 1, the two selectors always move together, and whatever lands first gives a wrong mix: weights first put the units on tap 0, which rises T/8 early, and selectors first put them on tap 2, T/8 late. Everything must therefore have landed before tap 0 rises again. On a step down across a tap, for example 16 to 15, the old pair resets the mixing node only after its second tap (tap 2) falls, and the new pair's first tap (tap 0) rises T/4 later. A load that lands in between leaves that cycle's reset T/4 long less the tap edges, too short at ss, and the edge comes early. A load that lands after tap 0 has risen keeps the old pair in reset until then and delays unit 15 alone, as in the present design, which reads 3 to 4 ps late there.

## 2. Attempts

Each attempt was first run on the lane deck above and then on a short rotator deck: the rotator bench's sweep deck (DLL, lane and the other lanes' tap devices) with vctrl from the bench's pre-run (0.2516 V at ss, 0.2762 V with doubled wire loads), the buses placed as in the bench, and six to nine codes after the six lead cycles, 2,564 to 3,153 time points and 188 to 354 CPU s a run. The tables give each step's first edge less the settled edge of the same code, in ps, over s0 to s3, on the rotator deck unless marked. The first is at ss.

| Design | Up 15 to 16 | Up 31 to 32 | Down 16 to 15 | Down 32 to 31 |
|---|---|---|---|---|
| Present | −0.6 to +0.2 | +8.4 to +11.3 (lane deck) | +2.9 to +4.4 | not run |
| Attempt 1 | +0.8 to +1.1 | +0.4 (lane deck, earlier sizing) | −13.0 to −18.8 | not run |
| Attempt 3 | −18.5 to −2.5 | −6.9 to −4.0 | −8.7 to −7.9 | −8.8 to −8.5 |

The second is at ss with doubled wire loads. The present design's step from 15 to 16 is not in it; the CI run of the design note "Rotator codes do not follow at ss with doubled wire loads" read a DNL of 16.1 ps there.

| Design | Up 15 to 16 | Up 31 to 32 | Down 32 to 31 |
|---|---|---|---|
| Present | see above | +12.3 to +21.0 | no edge on s0 to s2 for a whole cycle, −9.9 on s3 |
| Attempt 1, earlier sizing | −9.1 to −8.4 | not run | not run |
| Attempt 1 | −1.8 to −1.5 | −2.4 to −1.9 | −23.9 to −21.7 |

Attempt 1 clocked shifter k's register on its own out_k, when its edge is made, and wired shifter 0's transitional bus to its final bus, because out0 latches the frame count before out0 advances it and so a cycle behind the other three. The lane controller's transitional code for shifter 0 is always its present code, so the edges come out as before. Each select line got its own three-input nand and an inverter (p 8 fins, n 8), the enable path 8 fins, the bit 4 to 6 inverters 6 fins, and the odd weight lines w1, w5, w9 and w13 gates of their own, so that no weight line is more than one link from a gate. The interleaver's select flops took the change of the design note "Interleaver select flops that share charge". lane_codereg went from 207 to 241 devices and lane_interleave from 98 to 114. With the earlier sizing (nand p 1 fin, driver n 4, enable 4 fins, bit 4 to 6 inverters 3 fins), the lane deck at ss had the new select line rise as the old one fell (both at 88.9 ps, counted as in the first table) and w0 fall at 108 ps, both well before the new tap at 186 ps. Two whole rotator runs of the earlier sizing with every code read on its first edge gave min_step_ps 1.93 and inl_ps 2.26 at ss (489 and 475 CPU s), and min_step_ps −6.22 and inl_ps 22.48 with doubled wire loads (475 and 476 CPU s), where codes 16, 48, 80 and 112 came 8.4 to 9.2 ps early. bench/interp.sh at ss read inl_ps 0.695 against 0.580. Every step up was then in place, but every step down across a tap came 13 to 24 ps early, because the new pair now lands inside the shortened reset. It was not kept, since at ss it turns a step down from 3 to 4 ps late into 13 to 19 ps early.

Attempt 2 was attempt 1 with the p-channel tree kept and widened to 8 fins. Its new line still rose 20 to 30 ps after the old one fell, the selectors stood open while their taps fell, the reset stopped with the mixing node at 0.3 V, and s1 and s3 did not rise in the cycle after a step from 32 to 31 (lane deck, ss).

Attempt 3 kept the load on out_k+1 with attempt 1's decoders. The change then landed between the old first tap's rise and the new one's, and both directions came early.

While attempt 1 ran with doubled wire loads, the interleaver's select flop 0 stopped toggling in the first cycles (design note "Interleaver select flops that share charge").

## 3. Where it stands

Not mended. At ss no load instant on the lane's present edges serves both directions of a step across a tap: a step up needs the new codes in place 65 to 70 ps after out_k with doubled wire loads, and a step down needs them either before the old second tap falls, about 66 ps after s rises at ss and 37 ps with doubled wire loads, or after the new first tap rises. The present design also loses an edge on a step down across a tap with doubled wire loads, as the second table shows, and no bench steps the code down today. The ways left change the lane's architecture, for example selectors that alternate between even and odd taps, so that a step across a tap moves only the selector that carries no weight, together with a reset that does not wait on that selector, or an interpolator whose delay from tap to s is well under a quarter period at ss.

The rotator bench keeps measuring the last code of each segment on its second cycle, and it now also prints the curve read on every code's first edge (first_edge_min_step_ps, first_edge_inl_ps and the rest), which no row judges. On the present design (bench/run.sh rotator ss, 901 CPU s, and the same with wire=2, 972 CPU s) that curve reads first_edge_inl_ps 11.88 and first_edge_min_step_ps 1.74 at ss, with a DNL of 10.4 ps at code 63 and a join closure of 29.2 ps, and 24.37 and −2.73 with doubled wire loads, while the judged figures are 1.43 and 1.74 at ss and 9.20 and −2.73 with doubled wire loads.
