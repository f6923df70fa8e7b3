* ---------------------------------------------------------------------------
* dll.spice            delay-locked loop level: line, loop, taps
* ---------------------------------------------------------------------------

.include dll_inbuf.spice
.include dll_stage.spice
.include dll_replica.spice
.include dll_bias.spice
.include dll_pfd.spice
.include dll_cp.spice
.include dll_window.spice
.include dll_tapbuf.spice
.include dll_sampler.spice
.include clk_div8.spice

.subckt dll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ b0 b1 ip0 ip1 en preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd vss

* ---------------------------------------------------------------------------
* Input buffer and line
* ---------------------------------------------------------------------------
* Stage k drives tap k from out_p and tap k+4 from out_n; stage 4's out_n is
* tap 0. The dummy stage gives stage 4 the same load as stages 1 to 3.

Xinbuf  ck_p ck_n in_p in_n vdd vss dll_inbuf
Xstage1 in_p in_n line1_p line1_n vbn vbp b0 b1 vdd vss dll_stage
Xstage2 line1_p line1_n line2_p line2_n vbn vbp b0 b1 vdd vss dll_stage
Xstage3 line2_p line2_n line3_p line3_n vbn vbp b0 b1 vdd vss dll_stage
Xstage4 line3_p line3_n line_out line_out_n vbn vbp b0 b1 vdd vss dll_stage
Xdummy  line_out line_out_n dummy_p dummy_n vbn vbp b0 b1 vdd vss dll_stage

* ---------------------------------------------------------------------------
* Tap buffers
* ---------------------------------------------------------------------------

Xtap1 line1_p    tap1 vdd vss dll_tapbuf
Xtap2 line2_p    tap2 vdd vss dll_tapbuf
Xtap3 line3_p    tap3 vdd vss dll_tapbuf
Xtap4 line_out   tap4 vdd vss dll_tapbuf
Xtap5 line1_n    tap5 vdd vss dll_tapbuf
Xtap6 line2_n    tap6 vdd vss dll_tapbuf
Xtap7 line3_n    tap7 vdd vss dll_tapbuf
Xtap0 line_out_n tap0 vdd vss dll_tapbuf

* ---------------------------------------------------------------------------
* Bias, detector, pump, loop capacitor
* ---------------------------------------------------------------------------
* The detector compares in_n and line_out through two equal buffers. Its
* dynamic input cells trip near 0.45 V, so a direct comparison of the sharp
* in_n edge with the slow line edge settled 14 ps early at the midpoint.

Xreplica vctrl vbn vbp en vdd vss dll_replica
Xbias    en ip0 ip1 ibias vdd vss dll_bias
Xref_buf in_n line_ref vdd vss dll_tapbuf
Xfb_buf  line_out line_fb vdd vss dll_tapbuf
Xpfd     line_ref line_fb arm up dn vdd vss dll_pfd
Xcp      up dn vctrl ibias preset vdd vss dll_cp
Cloop    vctrl vss {100f*cscale} $ beta about 0.25 at mid-band of tt with the 80 uA pump setting

* ---------------------------------------------------------------------------
* Sampler, divider, window
* ---------------------------------------------------------------------------

Xsampler tap2 tap6 line_out in_p in_n q2 q6 early vdd vss dll_sampler
Xdivider in_p rst_n div0 div1 div2 vdd vss clk_div8
Xwindow  vctrl div2 low high lock_low lock_high vdd vss dll_window

* ---------------------------------------------------------------------------
* Balancing dummies
* ---------------------------------------------------------------------------
* in_p and in_n, and line_out and line_out_n, must carry equal loads, so each
* block that hangs on one side has a copy on the other side with its outputs
* left on private nets. The dummy detector is never armed.

Xref_buf_dummy in_p line_ref_dummy vdd vss dll_tapbuf
Xfb_buf_dummy  line_out_n line_fb_dummy vdd vss dll_tapbuf
Xpfd_dummy     line_ref_dummy line_fb_dummy vss pfd_dummy_up pfd_dummy_dn vdd vss dll_pfd
Xsampler_dummy tap6 tap2 line_out_n in_n in_p sampler_dummy_q2 sampler_dummy_q6 sampler_dummy_early vdd vss dll_sampler
Xdivider_dummy in_n vss divider_dummy0 divider_dummy1 divider_dummy2 vdd vss clk_div8

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw0   in_p                vss {0.5f*wire*cscale}
Cw1   in_n                vss {0.5f*wire*cscale}
Cw2   line1_p             vss {0.5f*wire*cscale}
Cw3   line1_n             vss {0.5f*wire*cscale}
Cw4   line2_p             vss {0.5f*wire*cscale}
Cw5   line2_n             vss {0.5f*wire*cscale}
Cw6   line3_p             vss {0.5f*wire*cscale}
Cw7   line3_n             vss {0.5f*wire*cscale}
Cw8   line_out            vss {0.5f*wire*cscale}
Cw9   line_out_n          vss {0.5f*wire*cscale}
Cw10  dummy_p             vss {0.5f*wire*cscale}
Cw11  dummy_n             vss {0.5f*wire*cscale}
Cw12  up                  vss {0.5f*wire*cscale}
Cw13  line_ref            vss {0.5f*wire*cscale}
Cw14  line_fb             vss {0.5f*wire*cscale}
Cw15  line_ref_dummy      vss {0.5f*wire*cscale}
Cw16  line_fb_dummy       vss {0.5f*wire*cscale}
Cw17  dn                  vss {0.5f*wire*cscale}
Cw18  ibias               vss {0.5f*wire*cscale}
Cw19  pfd_dummy_up        vss {0.5f*wire*cscale}
Cw20  pfd_dummy_dn        vss {0.5f*wire*cscale}
Cw21  sampler_dummy_q2    vss {0.5f*wire*cscale}
Cw22  sampler_dummy_q6    vss {0.5f*wire*cscale}
Cw23  sampler_dummy_early vss {0.5f*wire*cscale}
Cw24  divider_dummy0      vss {0.5f*wire*cscale}
Cw25  divider_dummy1      vss {0.5f*wire*cscale}
Cw26  divider_dummy2      vss {0.5f*wire*cscale}
Cv0   vctrl               vss {2f*wire*cscale}
Cv1   vbn                 vss {2f*wire*cscale}
Cv2   vbp                 vss {2f*wire*cscale}
.ends dll
