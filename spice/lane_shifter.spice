* ---------------------------------------------------------------------------
* lane_shifter.spice   128-step phase shifter
* ---------------------------------------------------------------------------

.include lane_sel8.spice
.include lane_interp.spice
.include lane_codereg.spice

.subckt lane_shifter tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6
+ code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6
+ code_t7 code_f7 clk frame0 frame1 frame2 every s sbar vdd vss

* code register
Xreg code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6
+ code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6
+ code_t7 code_f7 clk frame0 frame1 frame2 every
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 trimb vdd vss lane_codereg

* selectors
* Selector B's select i is selector A's select i-1, so that B takes tap c+1
* whenever A takes tap c.
Xsela tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 a vdd vss lane_sel8
Xselb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ sel_a7 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 b vdd vss lane_sel8

* interpolator
Xint a b w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 trimb s sbar vdd vss lane_interp

* wire loads between blocks
Ca     a      vss {0.5f*wire*cscale}
Cb     b      vss {0.5f*wire*cscale}

* select and weight buses
* Each select line runs to both selectors, so it carries two bus routes.
Csel0  sel_a0 vss {2f*wire*cscale}
Csel1  sel_a1 vss {2f*wire*cscale}
Csel2  sel_a2 vss {2f*wire*cscale}
Csel3  sel_a3 vss {2f*wire*cscale}
Csel4  sel_a4 vss {2f*wire*cscale}
Csel5  sel_a5 vss {2f*wire*cscale}
Csel6  sel_a6 vss {2f*wire*cscale}
Csel7  sel_a7 vss {2f*wire*cscale}
Cw0    w0     vss {1f*wire*cscale}
Cw1    w1     vss {1f*wire*cscale}
Cw2    w2     vss {1f*wire*cscale}
Cw3    w3     vss {1f*wire*cscale}
Cw4    w4     vss {1f*wire*cscale}
Cw5    w5     vss {1f*wire*cscale}
Cw6    w6     vss {1f*wire*cscale}
Cw7    w7     vss {1f*wire*cscale}
Cw8    w8     vss {1f*wire*cscale}
Cw9    w9     vss {1f*wire*cscale}
Cw10   w10    vss {1f*wire*cscale}
Cw11   w11    vss {1f*wire*cscale}
Cw12   w12    vss {1f*wire*cscale}
Cw13   w13    vss {1f*wire*cscale}
Cw14   w14    vss {1f*wire*cscale}
Cw15   w15    vss {1f*wire*cscale}
Ctrimb trimb  vss {0.5f*wire*cscale}

.ends lane_shifter
