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
.include dll_clkrx.spice

* Simulator option
* Decks holding this level abort with "timestep too small" at random edges
* unless the charge tolerance is tightened, most often with band capacitors
* switched off. It costs about half as many time points again.
.option chgtol=1e-16

* ---------------------------------------------------------------------------
* Line with its loads
* ---------------------------------------------------------------------------
* Shared by the dll below and the line bench, so that both simulate the same
* stage loads. Every stage output of stages 0 to 4 carries the next stage, a
* tap-slot buffer, a detector-slot buffer and the sampler's input devices,
* real or copied. The sampler itself sits outside this level, so its own
* devices are the missing ones: its replica tap buffer fills the detector
* slot of line_in, its clock devices sit on line_in_n and its data device on
* line_out.
*
* Stage 0 and the dummy run from their own replica. They switch together with
* stage 4 and stage 1 at every half-period boundary, and on the shared bias
* their kicks made stage 1 about 3.5 ps faster than the others. The dummy
* outputs carry about the gate load of a stage output, because a light
* dummy switches faster and slows stage 4 through its switches' gate-drain
* capacitance. The load is four tap buffers a side, since gates with their
* channel tied to a rail made the transient's operating point fail at some
* mismatch seeds.

.subckt dll_line ck_p ck_n vctrl en b0 b1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ line_in line_in_n line_out line_ref line_fb line_clk vdd vss

Xinbuf    ck_p ck_n in_p in_n vdd vss dll_inbuf
Xreplica  vctrl vbn  vbp  en vdd vss dll_replica
Xreplica0 vctrl vbn0 vbp0 en vdd vss dll_replica

* stages
Xstage0 in_p     in_n       line_in  line_in_n  vbn0 vbp0 b0 b1 vdd vss dll_stage
Xstage1 line_in  line_in_n  line1_p  line1_n    vbn  vbp  b0 b1 vdd vss dll_stage
Xstage2 line1_p  line1_n    line2_p  line2_n    vbn  vbp  b0 b1 vdd vss dll_stage
Xstage3 line2_p  line2_n    line3_p  line3_n    vbn  vbp  b0 b1 vdd vss dll_stage
Xstage4 line3_p  line3_n    line_out line_out_n vbn  vbp  b0 b1 vdd vss dll_stage
Xdummy  line_out line_out_n dummy_p  dummy_n    vbn0 vbp0 b0 b1 vdd vss dll_stage

* tap slot
Xtap1    line1_p    tap1       vdd vss dll_tapbuf
Xtap2    line2_p    tap2       vdd vss dll_tapbuf
Xtap3    line3_p    tap3       vdd vss dll_tapbuf
Xtap4    line_out   tap4       vdd vss dll_tapbuf
Xtap5    line1_n    tap5       vdd vss dll_tapbuf
Xtap6    line2_n    tap6       vdd vss dll_tapbuf
Xtap7    line3_n    tap7       vdd vss dll_tapbuf
Xtap0    line_out_n tap0       vdd vss dll_tapbuf
Xtap_in  line_in    spare_in_p vdd vss dll_tapbuf
Xtap_in_n line_in_n spare_in_n vdd vss dll_tapbuf

* divider clock
* The divider runs from its own receiver on the input pins, because stage 0
* stops with the bias and the controller must be clocked to enable it, and a
* buffer on the input buffer's pair would skew the pair that drives stage 0.
Xclk_rx    ck_p     ck_n       line_clk vdd vss dll_clkrx

* detector slot
Xref_buf line_in_n  line_ref   vdd vss dll_tapbuf
Xfb_buf  line_out   line_fb    vdd vss dll_tapbuf
Xdet1_p  line1_p    spare1_p   vdd vss dll_tapbuf
Xdet1_n  line1_n    spare1_n   vdd vss dll_tapbuf
Xdet2_p  line2_p    spare2_p   vdd vss dll_tapbuf
Xdet2_n  line2_n    spare2_n   vdd vss dll_tapbuf
Xdet3_p  line3_p    spare3_p   vdd vss dll_tapbuf
Xdet3_n  line3_n    spare3_n   vdd vss dll_tapbuf
Xdet4_n  line_out_n spare4_n   vdd vss dll_tapbuf

* dummy output loads
Xdummy1_p dummy_p   spare5_p   vdd vss dll_tapbuf
Xdummy2_p dummy_p   spare6_p   vdd vss dll_tapbuf
Xdummy3_p dummy_p   spare7_p   vdd vss dll_tapbuf
Xdummy4_p dummy_p   spare8_p   vdd vss dll_tapbuf
Xdummy1_n dummy_n   spare5_n   vdd vss dll_tapbuf
Xdummy2_n dummy_n   spare6_n   vdd vss dll_tapbuf
Xdummy3_n dummy_n   spare7_n   vdd vss dll_tapbuf
Xdummy4_n dummy_n   spare8_n   vdd vss dll_tapbuf

* sampler input copies
* The sampler's early flop puts 6 nmos and 4 pmos fins of clock gates on
* line_in_n and 2 nmos fins of data gate on line_out. Each copy below is one
* gate of the same fin count with its channel tied to its rail. Twelve fins
* are a few percent of a stage output's load, too much to leave on two
* stages alone.
Nline_in_nmos     vss line_in    vss vss nmos_lvt l=20n nfin=8 $ clock and data nmos gates of the early flop
Nline_in_pmos     vdd line_in    vdd vdd pmos_lvt l=20n nfin=4 $ clock pmos gates of the early flop
Nline_in_n_nmos   vss line_in_n  vss vss nmos_lvt l=20n nfin=2 $ data gate only, the real clock gates are here
Nline1_p_nmos     vss line1_p    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline1_p_pmos     vdd line1_p    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline1_n_nmos     vss line1_n    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline1_n_pmos     vdd line1_n    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline2_p_nmos     vss line2_p    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline2_p_pmos     vdd line2_p    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline2_n_nmos     vss line2_n    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline2_n_pmos     vdd line2_n    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline3_p_nmos     vss line3_p    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline3_p_pmos     vdd line3_p    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline3_n_nmos     vss line3_n    vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline3_n_pmos     vdd line3_n    vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline_out_nmos    vss line_out   vss vss nmos_lvt l=20n nfin=6 $ clock nmos gates only, the real data gate is here
Nline_out_pmos    vdd line_out   vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos
Nline_out_n_nmos  vss line_out_n vss vss nmos_lvt l=20n nfin=8 $ as Nline_in_nmos
Nline_out_n_pmos  vdd line_out_n vdd vdd pmos_lvt l=20n nfin=4 $ as Nline_in_pmos

* wire loads
Cw0  in_p       vss {0.5f*wire*cscale}
Cw1  in_n       vss {0.5f*wire*cscale}
Cw2  line_in    vss {0.5f*wire*cscale}
Cw3  line_in_n  vss {0.5f*wire*cscale}
Cw4  line1_p    vss {0.5f*wire*cscale}
Cw5  line1_n    vss {0.5f*wire*cscale}
Cw6  line2_p    vss {0.5f*wire*cscale}
Cw7  line2_n    vss {0.5f*wire*cscale}
Cw8  line3_p    vss {0.5f*wire*cscale}
Cw9  line3_n    vss {0.5f*wire*cscale}
Cw10 line_out   vss {0.5f*wire*cscale}
Cw11 line_out_n vss {0.5f*wire*cscale}
Cw12 dummy_p    vss {0.5f*wire*cscale}
Cw13 dummy_n    vss {0.5f*wire*cscale}
Cw14 line_ref   vss {0.5f*wire*cscale}
Cw15 line_fb    vss {0.5f*wire*cscale}
Cw16 line_clk   vss {0.5f*wire*cscale}
Cw17 spare_in_n vss {0.5f*wire*cscale}
Cw18 spare1_p   vss {0.5f*wire*cscale}
Cw19 spare1_n   vss {0.5f*wire*cscale}
Cw20 spare2_p   vss {0.5f*wire*cscale}
Cw21 spare2_n   vss {0.5f*wire*cscale}
Cw22 spare3_p   vss {0.5f*wire*cscale}
Cw23 spare3_n   vss {0.5f*wire*cscale}
Cw24 spare4_n   vss {0.5f*wire*cscale}
Cw25 spare5_p   vss {0.5f*wire*cscale}
Cw26 spare5_n   vss {0.5f*wire*cscale}
Cw27 spare6_p   vss {0.5f*wire*cscale}
Cw28 spare6_n   vss {0.5f*wire*cscale}
Cw29 spare7_p   vss {0.5f*wire*cscale}
Cw30 spare7_n   vss {0.5f*wire*cscale}
Cw31 spare8_p   vss {0.5f*wire*cscale}
Cw32 spare8_n   vss {0.5f*wire*cscale}
Cw33 spare_in_p  vss {0.5f*wire*cscale}
Cv1  vbn        vss {2f*wire*cscale}
Cv2  vbp        vss {2f*wire*cscale}
Cv3  vbn0       vss {2f*wire*cscale}
Cv4  vbp0       vss {2f*wire*cscale}

.ends dll_line

* ---------------------------------------------------------------------------
* DLL
* ---------------------------------------------------------------------------

.subckt dll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ b0 b1 ip0 ip1 en preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd vss

Xline ck_p ck_n vctrl en b0 b1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ line_in line_in_n line_out line_ref line_fb line_clk vdd vss dll_line

* detector, pump, loop capacitor
Xbias    en ip0 ip1 ibias vdd vss dll_bias
Xpfd     line_ref line_fb arm up dn vdd vss dll_pfd
Xcp      up dn vctrl ibias preset vdd vss dll_cp
Cloop    vctrl vss {100f*cscale} $ beta about 0.25 at mid-band of tt with the 80 uA pump setting

* sampler, divider, window
* The sampler is clocked from the line input, and the divider from its own
* receiver on the input pins.
Xsampler tap2 tap6 line_out line_in line_in_n q2 q6 early vdd vss dll_sampler
Xdivider line_clk rst_n div0 div1 div2 vdd vss clk_div8
Xwindow  vctrl div2 low high lock_low lock_high vdd vss dll_window

* wire loads
Cw0 up    vss {0.5f*wire*cscale}
Cw1 dn    vss {0.5f*wire*cscale}
Cw2 ibias vss {0.5f*wire*cscale}
Cv0 vctrl vss {2f*wire*cscale}

.ends dll
