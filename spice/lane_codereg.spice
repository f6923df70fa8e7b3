* ---------------------------------------------------------------------------
* lane_codereg.spice   shifter code register and decoders
* ---------------------------------------------------------------------------

.subckt lane_codereg
+ code_t0 code_t1 code_t2 code_t3 code_t4 code_t5 code_t6
+ code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6
+ code_t7 code_f7
+ clk frame0 frame1 frame2 every
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 trimb
+ vdd vss

* ---------------------------------------------------------------------------
* Load control
* ---------------------------------------------------------------------------

* clock delay line
* The first stage doubles as clkb for the request latches, which only need
* to close before the frame count moves, 60 ps after out0 rises.
Ndl1n       clkb   clk    vss     vss nmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse
Ndl1p       clkb   clk    vdd     vdd pmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse
Ndl2n       dly2   clkb   vss     vss nmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse
Ndl2p       dly2   clkb   vdd     vdd pmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse
Ndl3n       dly3   dly2   vss     vss nmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse
Ndl3p       dly3   dly2   vdd     vdd pmos_lvt l=40n nfin=1 $ long channel, three stages set a 35 ps pulse

* frame literals
Nfr2bn      fr2b   frame2 vss     vss nmos_lvt l=20n nfin=1 $ static level
Nfr2bp      fr2b   frame2 vdd     vdd pmos_lvt l=20n nfin=1 $ static level
Nfr1bn      fr1b   frame1 vss     vss nmos_lvt l=20n nfin=1 $ static level
Nfr1bp      fr1b   frame1 vdd     vdd pmos_lvt l=20n nfin=1 $ static level

* transitional request (frame 4, every low), latched while clk is low
* Latching the requests on the low phase keeps each write pulse clear of the
* frame count, which moves during the pulse of the register clocked by out0.
Nltck       ltu0   clk    vdd     vdd pmos_lvt l=20n nfin=3 $ transparent on clk low
Nltp_fr2b   ltu1   fr2b   ltu0    vdd pmos_lvt l=20n nfin=3 $ five in series, half a period to settle
Nltp_frame1 ltu2   frame1 ltu1    vdd pmos_lvt l=20n nfin=3 $ five in series, half a period to settle
Nltp_frame0 ltu3   frame0 ltu2    vdd pmos_lvt l=20n nfin=3 $ five in series, half a period to settle
Nltp_every  lt     every  ltu3    vdd pmos_lvt l=20n nfin=3 $ five in series, half a period to settle
Nltckb      lt     clkb   ltn     vss nmos_lvt l=20n nfin=1 $ transparent on clk low
Nltn_fr2b   ltn    fr2b   vss     vss nmos_lvt l=20n nfin=1 $ static input
Nltn_frame1 ltn    frame1 vss     vss nmos_lvt l=20n nfin=1 $ static input
Nltn_frame0 ltn    frame0 vss     vss nmos_lvt l=20n nfin=1 $ static input
Nltn_every  ltn    every  vss     vss nmos_lvt l=20n nfin=1 $ static input

* final request (frame 5 or every), latched while clk is low
Nlfck       lfu1   clk    vdd     vdd pmos_lvt l=20n nfin=1 $ transparent on clk low
Nlfev       lfu2   every  lfu1    vdd pmos_lvt l=20n nfin=1 $ static input
Nlfp_frame2 lfb    frame2 lfu2    vdd pmos_lvt l=20n nfin=1 $ static input
Nlfp_fr1b   lfb    fr1b   lfu2    vdd pmos_lvt l=20n nfin=1 $ static input
Nlfp_frame0 lfb    frame0 lfu2    vdd pmos_lvt l=20n nfin=1 $ static input
Nlfckb      lfb    clkb   lf1     vss nmos_lvt l=20n nfin=2 $ transparent on clk low
Nlfn_ev     lf1    every  vss     vss nmos_lvt l=20n nfin=2 $ static input
Nlfn_frame2 lf1    frame2 lf2     vss nmos_lvt l=20n nfin=2 $ four in series, half a period to settle
Nlfn_fr1b   lf2    fr1b   lf3     vss nmos_lvt l=20n nfin=2 $ four in series, half a period to settle
Nlfn_frame0 lf3    frame0 vss     vss nmos_lvt l=20n nfin=2 $ four in series, half a period to settle
Nlfn        lf     lfb    vss     vss nmos_lvt l=20n nfin=1 $ static level
Nlfp        lf     lfb    vdd     vdd pmos_lvt l=20n nfin=1 $ static level

* write enables, active from clk rising until dly3 falls
Nenck       enq1   clk    vss     vss nmos_lvt l=20n nfin=4 $ shared, three in series
Nendl       enq2   dly3   enq1    vss nmos_lvt l=20n nfin=4 $ shared, three in series
Nentn       en_tb  lt     enq2    vss nmos_lvt l=20n nfin=4 $ three in series
Nenfn       en_fb  lf     enq2    vss nmos_lvt l=20n nfin=4 $ three in series
Nentp_clk   en_tb  clk    vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nentp_dly3  en_tb  dly3   vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nentp_lt    en_tb  lt     vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nenfp_clk   en_fb  clk    vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nenfp_dly3  en_fb  dly3   vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nenfp_lf    en_fb  lf     vdd     vdd pmos_lvt l=20n nfin=1 $ holds enable off
Nentin      en_t   en_tb  vss     vss nmos_lvt l=20n nfin=2 $ drives eight pass gates
Nentip      en_t   en_tb  vdd     vdd pmos_lvt l=20n nfin=3 $ drives eight pass gates
Nenfin      en_f   en_fb  vss     vss nmos_lvt l=20n nfin=2 $ drives eight pass gates
Nenfip      en_f   en_fb  vdd     vdd pmos_lvt l=20n nfin=3 $ drives eight pass gates

* ---------------------------------------------------------------------------
* Code storage
* ---------------------------------------------------------------------------

* bit 0
Nwtn0       x0     en_t   code_t0 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp0       x0     en_tb  code_t0 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn0       x0     en_f   code_f0 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp0       x0     en_fb  code_f0 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn0        xb0    x0     vss     vss nmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nxp0        xb0    x0     vdd     vdd pmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nkn0        x0     xb0    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp0        x0     xb0    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 1
Nwtn1       x1     en_t   code_t1 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp1       x1     en_tb  code_t1 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn1       x1     en_f   code_f1 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp1       x1     en_fb  code_f1 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn1        xb1    x1     vss     vss nmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nxp1        xb1    x1     vdd     vdd pmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nkn1        x1     xb1    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp1        x1     xb1    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 2
Nwtn2       x2     en_t   code_t2 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp2       x2     en_tb  code_t2 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn2       x2     en_f   code_f2 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp2       x2     en_fb  code_f2 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn2        xb2    x2     vss     vss nmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nxp2        xb2    x2     vdd     vdd pmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nkn2        x2     xb2    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp2        x2     xb2    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 3
Nwtn3       x3     en_t   code_t3 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp3       x3     en_tb  code_t3 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn3       x3     en_f   code_f3 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp3       x3     en_fb  code_f3 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn3        xb3    x3     vss     vss nmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nxp3        xb3    x3     vdd     vdd pmos_lvt l=20n nfin=6 $ drives up to 40 fins of chain gates
Nkn3        x3     xb3    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp3        x3     xb3    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 4
Nwtn4       x4     en_t   code_t4 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp4       x4     en_tb  code_t4 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn4       x4     en_f   code_f4 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp4       x4     en_fb  code_f4 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn4        xb4    x4     vss     vss nmos_lvt l=20n nfin=3 $ drives the tap decoder
Nxp4        xb4    x4     vdd     vdd pmos_lvt l=20n nfin=3 $ drives the tap decoder
Nkn4        x4     xb4    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp4        x4     xb4    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 5
Nwtn5       x5     en_t   code_t5 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp5       x5     en_tb  code_t5 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn5       x5     en_f   code_f5 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp5       x5     en_fb  code_f5 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn5        xb5    x5     vss     vss nmos_lvt l=20n nfin=3 $ drives the tap decoder
Nxp5        xb5    x5     vdd     vdd pmos_lvt l=20n nfin=3 $ drives the tap decoder
Nkn5        x5     xb5    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp5        x5     xb5    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 6
Nwtn6       x6     en_t   code_t6 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp6       x6     en_tb  code_t6 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn6       x6     en_f   code_f6 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp6       x6     en_fb  code_f6 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn6        xb6    x6     vss     vss nmos_lvt l=20n nfin=3 $ drives the tap decoder
Nxp6        xb6    x6     vdd     vdd pmos_lvt l=20n nfin=3 $ drives the tap decoder
Nkn6        x6     xb6    vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp6        x6     xb6    vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper
* bit 7, the half-code trim
Nwtn7       x7     en_t   code_t7 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwtp7       x7     en_tb  code_t7 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfn7       x7     en_f   code_f7 vss nmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nwfp7       x7     en_fb  code_f7 vdd pmos_lvt l=20n nfin=2 $ overpowers keeper inside the pulse
Nxn7        trimb  x7     vss     vss nmos_lvt l=20n nfin=1 $ static level into the interpolator's trim device
Nxp7        trimb  x7     vdd     vdd pmos_lvt l=20n nfin=1 $ static level into the interpolator's trim device
Nkn7        x7     trimb  vss     vss nmos_rvt l=40n nfin=1 $ weak keeper
Nkp7        x7     trimb  vdd     vdd pmos_rvt l=40n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Tap decoder
* ---------------------------------------------------------------------------

* A p-channel tree on bits 6 to 4 pulls the chosen line high, and three
* parallel n-channel devices pull each other line low.

* tree
Ntr0        tr0    x6     vdd     vdd pmos_lvt l=20n nfin=4 $ first of three in series
Ntr1        tr1    xb6    vdd     vdd pmos_lvt l=20n nfin=4 $ first of three in series
Ntr00       tr00   x5     tr0     vdd pmos_lvt l=20n nfin=4 $ second of three in series
Ntr01       tr01   xb5    tr0     vdd pmos_lvt l=20n nfin=4 $ second of three in series
Ntr10       tr10   x5     tr1     vdd pmos_lvt l=20n nfin=4 $ second of three in series
Ntr11       tr11   xb5    tr1     vdd pmos_lvt l=20n nfin=4 $ second of three in series
Nsap0       sel_a0 x4     tr00    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap1       sel_a1 xb4    tr00    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap2       sel_a2 x4     tr01    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap3       sel_a3 xb4    tr01    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap4       sel_a4 x4     tr10    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap5       sel_a5 xb4    tr10    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap6       sel_a6 x4     tr11    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus
Nsap7       sel_a7 xb4    tr11    vdd pmos_lvt l=20n nfin=4 $ drives two selectors and 2 fF of bus

* pull-downs
Nsan0_6     sel_a0 x6     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan0_5     sel_a0 x5     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan0_4     sel_a0 x4     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan1_6     sel_a1 x6     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan1_5     sel_a1 x5     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan1_4     sel_a1 xb4    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan2_6     sel_a2 x6     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan2_5     sel_a2 xb5    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan2_4     sel_a2 x4     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan3_6     sel_a3 x6     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan3_5     sel_a3 xb5    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan3_4     sel_a3 xb4    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan4_6     sel_a4 xb6    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan4_5     sel_a4 x5     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan4_4     sel_a4 x4     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan5_6     sel_a5 xb6    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan5_5     sel_a5 x5     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan5_4     sel_a5 xb4    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan6_6     sel_a6 xb6    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan6_5     sel_a6 xb5    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan6_4     sel_a6 x4     vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan7_6     sel_a7 xb6    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan7_5     sel_a7 xb5    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus
Nsan7_4     sel_a7 xb4    vss     vss nmos_lvt l=20n nfin=2 $ drives two selectors and 2 fF of bus

* ---------------------------------------------------------------------------
* Weight decoder
* ---------------------------------------------------------------------------

* w3, w7 and w11 are driven by gates. Each other line is pulled up from the
* line below it and down to the line above it, through parallel devices on the
* bits that tell the two codes apart, so no chain is more than three deep.

* anchors
Nw3p3       w3     xb3    vdd     vdd pmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw3p2       w3     xb2    vdd     vdd pmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw3n3       w3     xb3    w3n     vss nmos_lvt l=20n nfin=6 $ anchor, drives three links
Nw3n2       w3n    xb2    vss     vss nmos_lvt l=20n nfin=6 $ anchor, drives three links
Nw7n        w7     xb3    vss     vss nmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw7p        w7     xb3    vdd     vdd pmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw11p3      w11p   xb3    vdd     vdd pmos_lvt l=20n nfin=6 $ anchor, drives three links
Nw11p2      w11    xb2    w11p    vdd pmos_lvt l=20n nfin=6 $ anchor, drives three links
Nw11n3      w11    xb3    vss     vss nmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw11n2      w11    xb2    vss     vss nmos_lvt l=20n nfin=4 $ anchor, drives three links
Nw15        w15    vdd    vss     vss nmos_lvt l=20n nfin=6 $ ties w15 low, sinks the top chain

* chains
Nwu0_0      w0     xb0    vdd     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu0_1      w0     xb1    vdd     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu0_2      w0     xb2    vdd     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu0_3      w0     xb3    vdd     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd0_0      w0     xb0    w1      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu1_1      w1     xb1    w0      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu1_2      w1     xb2    w0      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu1_3      w1     xb3    w0      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd1_1      w1     xb1    w2      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu2_0      w2     xb0    w1      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu2_2      w2     xb2    w1      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu2_3      w2     xb3    w1      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd2_0      w2     xb0    w3      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd2_1      w2     xb1    w3      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu4_0      w4     xb0    w3      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu4_1      w4     xb1    w3      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu4_3      w4     xb3    w3      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd4_0      w4     xb0    w5      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd4_2      w4     xb2    w5      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu5_1      w5     xb1    w4      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu5_3      w5     xb3    w4      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd5_1      w5     xb1    w6      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd5_2      w5     xb2    w6      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu6_0      w6     xb0    w5      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu6_3      w6     xb3    w5      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd6_0      w6     xb0    w7      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd6_1      w6     xb1    w7      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd6_2      w6     xb2    w7      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu8_0      w8     xb0    w7      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu8_1      w8     xb1    w7      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu8_2      w8     xb2    w7      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd8_0      w8     xb0    w9      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd8_3      w8     xb3    w9      vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu9_1      w9     xb1    w8      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu9_2      w9     xb2    w8      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd9_1      w9     xb1    w10     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd9_3      w9     xb3    w10     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu10_0     w10    xb0    w9      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu10_2     w10    xb2    w9      vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd10_0     w10    xb0    w11     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd10_1     w10    xb1    w11     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd10_3     w10    xb3    w11     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu12_0     w12    xb0    w11     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu12_1     w12    xb1    w11     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd12_0     w12    xb0    w13     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd12_2     w12    xb2    w13     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd12_3     w12    xb3    w13     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu13_1     w13    xb1    w12     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd13_1     w13    xb1    w14     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd13_2     w13    xb2    w14     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd13_3     w13    xb3    w14     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwu14_0     w14    xb0    w13     vdd pmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd14_0     w14    xb0    w15     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd14_1     w14    xb1    w15     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd14_2     w14    xb2    w15     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps
Nwd14_3     w14    xb3    w15     vss nmos_lvt l=20n nfin=6 $ 6 fins, a three-deep chain settles in 50 ps

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwclkb  clkb  vss {0.15f*wire*cscale}
Cwdly2  dly2  vss {0.15f*wire*cscale}
Cwdly3  dly3  vss {0.15f*wire*cscale}
Cwfr2b  fr2b  vss {0.15f*wire*cscale}
Cwfr1b  fr1b  vss {0.15f*wire*cscale}
Cwltu0  ltu0  vss {0.15f*wire*cscale}
Cwltu1  ltu1  vss {0.15f*wire*cscale}
Cwltu2  ltu2  vss {0.15f*wire*cscale}
Cwltu3  ltu3  vss {0.15f*wire*cscale}
Cwlt    lt    vss {0.15f*wire*cscale}
Cwltn   ltn   vss {0.15f*wire*cscale}
Cwlfu1  lfu1  vss {0.15f*wire*cscale}
Cwlfu2  lfu2  vss {0.15f*wire*cscale}
Cwlfb   lfb   vss {0.15f*wire*cscale}
Cwlf1   lf1   vss {0.15f*wire*cscale}
Cwlf2   lf2   vss {0.15f*wire*cscale}
Cwlf3   lf3   vss {0.15f*wire*cscale}
Cwlf    lf    vss {0.15f*wire*cscale}
Cwenq1  enq1  vss {0.15f*wire*cscale}
Cwenq2  enq2  vss {0.15f*wire*cscale}
Cwen_tb en_tb vss {0.15f*wire*cscale}
Cwen_fb en_fb vss {0.15f*wire*cscale}
Cwen_t  en_t  vss {0.15f*wire*cscale}
Cwen_f  en_f  vss {0.15f*wire*cscale}
Cwx0    x0    vss {0.15f*wire*cscale}
Cwxb0   xb0   vss {0.15f*wire*cscale}
Cwx1    x1    vss {0.15f*wire*cscale}
Cwxb1   xb1   vss {0.15f*wire*cscale}
Cwx2    x2    vss {0.15f*wire*cscale}
Cwxb2   xb2   vss {0.15f*wire*cscale}
Cwx3    x3    vss {0.15f*wire*cscale}
Cwxb3   xb3   vss {0.15f*wire*cscale}
Cwx4    x4    vss {0.15f*wire*cscale}
Cwxb4   xb4   vss {0.15f*wire*cscale}
Cwx5    x5    vss {0.15f*wire*cscale}
Cwxb5   xb5   vss {0.15f*wire*cscale}
Cwx6    x6    vss {0.15f*wire*cscale}
Cwxb6   xb6   vss {0.15f*wire*cscale}
Cwx7    x7    vss {0.15f*wire*cscale}
Cwtr0   tr0   vss {0.15f*wire*cscale}
Cwtr1   tr1   vss {0.15f*wire*cscale}
Cwtr00  tr00  vss {0.15f*wire*cscale}
Cwtr01  tr01  vss {0.15f*wire*cscale}
Cwtr10  tr10  vss {0.15f*wire*cscale}
Cwtr11  tr11  vss {0.15f*wire*cscale}
Cww3n   w3n   vss {0.15f*wire*cscale}
Cww11p  w11p  vss {0.15f*wire*cscale}

.ends lane_codereg
