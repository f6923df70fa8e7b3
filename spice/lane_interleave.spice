* ---------------------------------------------------------------------------
* lane_interleave.spice  output multiplexers and select flops
* ---------------------------------------------------------------------------

.subckt lane_interleave s0 s1 s2 s3 sbar0 sbar1 sbar2 sbar3 rst_n out0 out1 out2 out3 vdd vss

* reset level
Nrstn rst  rst_n vss   vss nmos_lvt l=20n nfin=1 $ static level
Nrstp rst  rst_n vdd   vdd pmos_lvt l=20n nfin=1 $ static level

* ---------------------------------------------------------------------------
* Select flops
* ---------------------------------------------------------------------------

* Flop k is clocked on both edges of shifter k+1. Its rising edge (90 degrees)
* samples sbar_k, and its falling edge (near 270 degrees) samples s_k+2, which
* has the same level there. Splitting the data between s and sbar keeps the
* load on every s equal to the load on its sbar. The masters are dynamic
* because s runs whenever the taps do, and rst_n forces the selects. Each
* master's node drives y_k through a clocked inverter, which is on while the
* master holds, so the floating node only drives gates and y_k swings rail to
* rail (a pass gate there shared the node's charge with y_k, which then swung
* 0.2 to 0.45 V around the select gate's threshold).

* flop 0
Nl1a0 l1p0 sbar0 vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1b0 n1_0 s1    l1p0  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1c0 n1_0 sbar1 l1n0  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1d0 l1n0 sbar0 vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2a0 l2p0 s2    vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2b0 n2_0 sbar1 l2p0  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2c0 n2_0 s1    l2n0  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2d0 l2n0 s2    vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nc1p0 c1p0 n1_0  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc1q0 y0   sbar1 c1p0 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s1 is high
Nc1r0 y0   s1    c1n0 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s1 is high
Nc1n0 c1n0 n1_0  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2p0 c2p0 n2_0  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2q0 y0   s1    c2p0 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s1 is low
Nc2r0 y0   sbar1 c2n0 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s1 is low
Nc2n0 c2n0 n2_0  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
* sel0 = nor(y0, rst), low in reset
Nsp0a sp0  rst   vdd   vdd pmos_lvt l=20n nfin=2 $ drives four pass gates
Nsp0b sel0 y0    sp0   vdd pmos_lvt l=20n nfin=2 $ drives four pass gates
Nsn0a sel0 y0    vss   vss nmos_lvt l=20n nfin=1 $ drives four pass gates
Nsn0b sel0 rst   vss   vss nmos_lvt l=20n nfin=1 $ drives four pass gates

* flop 1
Nl1a1 l1p1 sbar1 vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1b1 n1_1 s2    l1p1  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1c1 n1_1 sbar2 l1n1  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1d1 l1n1 sbar1 vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2a1 l2p1 s3    vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2b1 n2_1 sbar2 l2p1  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2c1 n2_1 s2    l2n1  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2d1 l2n1 s3    vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nc1p1 c1p1 n1_1  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc1q1 y1   sbar2 c1p1 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s2 is high
Nc1r1 y1   s2    c1n1 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s2 is high
Nc1n1 c1n1 n1_1  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2p1 c2p1 n2_1  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2q1 y1   s2    c2p1 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s2 is low
Nc2r1 y1   sbar2 c2n1 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s2 is low
Nc2n1 c2n1 n2_1  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
* sel1 = nor(y1, rst), low in reset
Nsp1a sp1  rst   vdd   vdd pmos_lvt l=20n nfin=2 $ drives four pass gates
Nsp1b sel1 y1    sp1   vdd pmos_lvt l=20n nfin=2 $ drives four pass gates
Nsn1a sel1 y1    vss   vss nmos_lvt l=20n nfin=1 $ drives four pass gates
Nsn1b sel1 rst   vss   vss nmos_lvt l=20n nfin=1 $ drives four pass gates

* flop 2
Nl1a2 l1p2 sbar2 vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1b2 n1_2 s3    l1p2  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1c2 n1_2 sbar3 l1n2  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1d2 l1n2 sbar2 vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2a2 l2p2 s0    vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2b2 n2_2 sbar3 l2p2  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2c2 n2_2 s3    l2n2  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2d2 l2n2 s0    vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nc1p2 c1p2 n1_2  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc1q2 y2   sbar3 c1p2 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s3 is high
Nc1r2 y2   s3    c1n2 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s3 is high
Nc1n2 c1n2 n1_2  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2p2 c2p2 n2_2  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2q2 y2   s3    c2p2 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s3 is low
Nc2r2 y2   sbar3 c2n2 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s3 is low
Nc2n2 c2n2 n2_2  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
* sel2 = nand(y2, rst_n), high in reset
Nsp2a sel2 y2    vdd   vdd pmos_lvt l=20n nfin=1 $ drives four pass gates
Nsp2b sel2 rst_n vdd   vdd pmos_lvt l=20n nfin=1 $ drives four pass gates
Nsn2a sel2 y2    sn2   vss nmos_lvt l=20n nfin=2 $ drives four pass gates
Nsn2b sn2  rst_n vss   vss nmos_lvt l=20n nfin=2 $ drives four pass gates

* flop 3
Nl1a3 l1p3 sbar3 vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1b3 n1_3 s0    l1p3  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1c3 n1_3 sbar0 l1n3  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl1d3 l1n3 sbar3 vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2a3 l2p3 s1    vdd   vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2b3 n2_3 sbar0 l2p3  vdd pmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2c3 n2_3 s0    l2n3  vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nl2d3 l2n3 s1    vss   vss nmos_lvt l=20n nfin=1 $ minimum, holds for half a period
Nc1p3 c1p3 n1_3  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc1q3 y3   sbar0 c1p3 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s0 is high
Nc1r3 y3   s0    c1n3 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s0 is high
Nc1n3 c1n3 n1_3  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2p3 c2p3 n2_3  vdd   vdd pmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
Nc2q3 y3   s0    c2p3 vdd pmos_lvt l=20n nfin=1 $ clocked inverter, on while s0 is low
Nc2r3 y3   sbar0 c2n3 vss nmos_lvt l=20n nfin=1 $ clocked inverter, on while s0 is low
Nc2n3 c2n3 n2_3  vss   vss nmos_lvt l=20n nfin=1 $ clocked inverter, drives one gate pair
* sel3 = nand(y3, rst_n), high in reset
Nsp3a sel3 y3    vdd   vdd pmos_lvt l=20n nfin=1 $ drives four pass gates
Nsp3b sel3 rst_n vdd   vdd pmos_lvt l=20n nfin=1 $ drives four pass gates
Nsn3a sel3 y3    sn3   vss nmos_lvt l=20n nfin=2 $ drives four pass gates
Nsn3b sn3  rst_n vss   vss nmos_lvt l=20n nfin=2 $ drives four pass gates

* ---------------------------------------------------------------------------
* Output multiplexers
* ---------------------------------------------------------------------------

* Outputs k and k+2 are complements, so sel_k+2 serves as the inverse of
* sel_k and the two outputs share a cross-coupled keeper. An output rises on
* sbar_k falling and falls on s_k+2 rising. The output inverter's 5:6 ratio
* matches the two paths, which sets the pair's duty sum.

* out0
Nma0n mx0  sel2  sbar0 vss nmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nma0p mx0  sel0  sbar0 vdd pmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nmb0n mx0  sel0  s2    vss nmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nmb0p mx0  sel2  s2    vdd pmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nob0n out0 mx0   vss   vss nmos_lvt l=20n nfin=5 $ drives 2.5 fF, 5:6 matches fall to rise
Nob0p out0 mx0   vdd   vdd pmos_lvt l=20n nfin=6 $ drives 2.5 fF, 5:6 matches fall to rise

* out1
Nma1n mx1  sel3  sbar1 vss nmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nma1p mx1  sel1  sbar1 vdd pmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nmb1n mx1  sel1  s3    vss nmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nmb1p mx1  sel3  s3    vdd pmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nob1n out1 mx1   vss   vss nmos_lvt l=20n nfin=5 $ drives 2.5 fF, 5:6 matches fall to rise
Nob1p out1 mx1   vdd   vdd pmos_lvt l=20n nfin=6 $ drives 2.5 fF, 5:6 matches fall to rise

* out2
Nma2n mx2  sel0  sbar2 vss nmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nma2p mx2  sel2  sbar2 vdd pmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nmb2n mx2  sel2  s0    vss nmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nmb2p mx2  sel0  s0    vdd pmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nob2n out2 mx2   vss   vss nmos_lvt l=20n nfin=5 $ drives 2.5 fF, 5:6 matches fall to rise
Nob2p out2 mx2   vdd   vdd pmos_lvt l=20n nfin=6 $ drives 2.5 fF, 5:6 matches fall to rise

* out3
Nma3n mx3  sel1  sbar3 vss nmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nma3p mx3  sel3  sbar3 vdd pmos_lvt l=20n nfin=3 $ passes sbar_k in about 4 ps
Nmb3n mx3  sel3  s1    vss nmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nmb3p mx3  sel1  s1    vdd pmos_lvt l=20n nfin=3 $ passes s_k+2 in about 4 ps
Nob3n out3 mx3   vss   vss nmos_lvt l=20n nfin=5 $ drives 2.5 fF, 5:6 matches fall to rise
Nob3p out3 mx3   vdd   vdd pmos_lvt l=20n nfin=6 $ drives 2.5 fF, 5:6 matches fall to rise

* output pair keepers
Nk0an out2 out0  vss   vss nmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk0ap out2 out0  vdd   vdd pmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk0bn out0 out2  vss   vss nmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk0bp out0 out2  vdd   vdd pmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk1an out3 out1  vss   vss nmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk1ap out3 out1  vdd   vdd pmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk1bn out1 out3  vss   vss nmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive
Nk1bp out1 out3  vdd   vdd pmos_lvt l=20n nfin=1 $ keeper, a sixth of the drive

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwrst  rst  vss {0.15f*wire*cscale}
Cwl1p0 l1p0 vss {0.15f*wire*cscale}
Cwn1_0 n1_0 vss {0.15f*wire*cscale}
Cwl1n0 l1n0 vss {0.15f*wire*cscale}
Cwl2p0 l2p0 vss {0.15f*wire*cscale}
Cwn2_0 n2_0 vss {0.15f*wire*cscale}
Cwl2n0 l2n0 vss {0.15f*wire*cscale}
Cwy0   y0   vss {0.15f*wire*cscale}
Cwc1p0 c1p0 vss {0.15f*wire*cscale}
Cwc1n0 c1n0 vss {0.15f*wire*cscale}
Cwc2p0 c2p0 vss {0.15f*wire*cscale}
Cwc2n0 c2n0 vss {0.15f*wire*cscale}
Cwsp0  sp0  vss {0.15f*wire*cscale}
Cwsel0 sel0 vss {0.15f*wire*cscale}
Cwl1p1 l1p1 vss {0.15f*wire*cscale}
Cwn1_1 n1_1 vss {0.15f*wire*cscale}
Cwl1n1 l1n1 vss {0.15f*wire*cscale}
Cwl2p1 l2p1 vss {0.15f*wire*cscale}
Cwn2_1 n2_1 vss {0.15f*wire*cscale}
Cwl2n1 l2n1 vss {0.15f*wire*cscale}
Cwy1   y1   vss {0.15f*wire*cscale}
Cwc1p1 c1p1 vss {0.15f*wire*cscale}
Cwc1n1 c1n1 vss {0.15f*wire*cscale}
Cwc2p1 c2p1 vss {0.15f*wire*cscale}
Cwc2n1 c2n1 vss {0.15f*wire*cscale}
Cwsp1  sp1  vss {0.15f*wire*cscale}
Cwsel1 sel1 vss {0.15f*wire*cscale}
Cwl1p2 l1p2 vss {0.15f*wire*cscale}
Cwn1_2 n1_2 vss {0.15f*wire*cscale}
Cwl1n2 l1n2 vss {0.15f*wire*cscale}
Cwl2p2 l2p2 vss {0.15f*wire*cscale}
Cwn2_2 n2_2 vss {0.15f*wire*cscale}
Cwl2n2 l2n2 vss {0.15f*wire*cscale}
Cwy2   y2   vss {0.15f*wire*cscale}
Cwc1p2 c1p2 vss {0.15f*wire*cscale}
Cwc1n2 c1n2 vss {0.15f*wire*cscale}
Cwc2p2 c2p2 vss {0.15f*wire*cscale}
Cwc2n2 c2n2 vss {0.15f*wire*cscale}
Cwsn2  sn2  vss {0.15f*wire*cscale}
Cwsel2 sel2 vss {0.15f*wire*cscale}
Cwl1p3 l1p3 vss {0.15f*wire*cscale}
Cwn1_3 n1_3 vss {0.15f*wire*cscale}
Cwl1n3 l1n3 vss {0.15f*wire*cscale}
Cwl2p3 l2p3 vss {0.15f*wire*cscale}
Cwn2_3 n2_3 vss {0.15f*wire*cscale}
Cwl2n3 l2n3 vss {0.15f*wire*cscale}
Cwy3   y3   vss {0.15f*wire*cscale}
Cwc1p3 c1p3 vss {0.15f*wire*cscale}
Cwc1n3 c1n3 vss {0.15f*wire*cscale}
Cwc2p3 c2p3 vss {0.15f*wire*cscale}
Cwc2n3 c2n3 vss {0.15f*wire*cscale}
Cwsn3  sn3  vss {0.15f*wire*cscale}
Cwsel3 sel3 vss {0.15f*wire*cscale}
Cwmx0  mx0  vss {0.15f*wire*cscale}
Cwmx1  mx1  vss {0.15f*wire*cscale}
Cwmx2  mx2  vss {0.15f*wire*cscale}
Cwmx3  mx3  vss {0.15f*wire*cscale}

.ends lane_interleave
