* ---------------------------------------------------------------------------
* lane.spice           one lane: shifters, interleaver, divider, duty sensing
* ---------------------------------------------------------------------------

.include lane_shifter.spice
.include lane_interleave.spice
.include clk_div8.spice
.include lane_duty.spice

.subckt lane tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0f0 c0f1 c0f2 c0f3 c0f4 c0f5 c0f6
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1f0 c1f1 c1f2 c1f3 c1f4 c1f5 c1f6
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2f0 c2f1 c2f2 c2f3 c2f4 c2f5 c2f6
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3f0 c3f1 c3f2 c3f3 c3f4 c3f5 c3f6
+ c0t7 c1t7 c2t7 c3t7 c0f7 c1f7 c2f7 c3f7
+ every rst_n out0 out1 out2 out3 dec02 dec13 vdd vss

* shifters
* Shifter k loads its code on out_k+1 rising, the start of its idle half period.
* Bit 7 of a code is the half-code trim, which the controller sets on
* shifters 2 and 3 only.
Xsh0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6
+ c0f0 c0f1 c0f2 c0f3 c0f4 c0f5 c0f6
+ c0t7 c0f7 out1 frame0 frame1 frame2 every s0 sbar0 vdd vss lane_shifter
Xsh1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6
+ c1f0 c1f1 c1f2 c1f3 c1f4 c1f5 c1f6
+ c1t7 c1f7 out2 frame0 frame1 frame2 every s1 sbar1 vdd vss lane_shifter
Xsh2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6
+ c2f0 c2f1 c2f2 c2f3 c2f4 c2f5 c2f6
+ c2t7 c2f7 out3 frame0 frame1 frame2 every s2 sbar2 vdd vss lane_shifter
Xsh3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6
+ c3f0 c3f1 c3f2 c3f3 c3f4 c3f5 c3f6
+ c3t7 c3f7 out0 frame0 frame1 frame2 every s3 sbar3 vdd vss lane_shifter

* interleaver
Xilv s0 s1 s2 s3 sbar0 sbar1 sbar2 sbar3 rst_n out0 out1 out2 out3 vdd vss lane_interleave

* frame count for the code registers
Xdiv out0 rst_n frame0 frame1 frame2 vdd vss clk_div8

* duty comparators
* Clocked on frame2 rising, so the filters are read at one phase of the
* outputs and their ripple is a fixed error. Each output drives one filter.
Xduty02 out0 out2 frame2 dec02 vdd vss lane_duty
Xduty13 out1 out3 frame2 dec13 vdd vss lane_duty

* wire loads between blocks
Cs0     s0     vss {0.5f*wire*cscale}
Cs1     s1     vss {0.5f*wire*cscale}
Cs2     s2     vss {0.5f*wire*cscale}
Cs3     s3     vss {0.5f*wire*cscale}
Csbar0  sbar0  vss {0.5f*wire*cscale}
Csbar1  sbar1  vss {0.5f*wire*cscale}
Csbar2  sbar2  vss {0.5f*wire*cscale}
Csbar3  sbar3  vss {0.5f*wire*cscale}
Cframe0 frame0 vss {0.5f*wire*cscale}
Cframe1 frame1 vss {0.5f*wire*cscale}
Cframe2 frame2 vss {0.5f*wire*cscale}
Cdec02  dec02  vss {0.5f*wire*cscale}
Cdec13  dec13  vss {0.5f*wire*cscale}

* outputs
* The receiver's samplers are not drawn yet, so each output carries an
* assumed 2 fF of sampler input beside its wire. out1 to out3 also carry
* 0.9 fF to match the divider's clock input on out0 (measured at tt), which
* otherwise delays out0 by about 1.7 ps.
Cout0   out0   vss {0.5f*wire*cscale}
Cout1   out1   vss {0.5f*wire*cscale}
Cout2   out2   vss {0.5f*wire*cscale}
Cout3   out3   vss {0.5f*wire*cscale}
Csmp0   out0   vss {2f*cscale}
Csmp1   out1   vss {2f*cscale}
Csmp2   out2   vss {2f*cscale}
Csmp3   out3   vss {2f*cscale}
Cbal1   out1   vss {0.9f*cscale}
Cbal2   out2   vss {0.9f*cscale}
Cbal3   out3   vss {0.9f*cscale}

.ends lane
