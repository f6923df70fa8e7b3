* ---------------------------------------------------------------------------
* lane_interp.spice    16-unit phase interpolator
* ---------------------------------------------------------------------------

.subckt lane_interp a b
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ trimb s sbar vdd vss

* ---------------------------------------------------------------------------
* Unit weights
* ---------------------------------------------------------------------------

Nwbn0  wb0  w0   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp0  wb0  w0   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn1  wb1  w1   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp1  wb1  w1   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn2  wb2  w2   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp2  wb2  w2   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn3  wb3  w3   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp3  wb3  w3   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn4  wb4  w4   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp4  wb4  w4   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn5  wb5  w5   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp5  wb5  w5   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn6  wb6  w6   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp6  wb6  w6   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn7  wb7  w7   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp7  wb7  w7   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn8  wb8  w8   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp8  wb8  w8   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn9  wb9  w9   vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp9  wb9  w9   vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn10 wb10 w10  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp10 wb10 w10  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn11 wb11 w11  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp11 wb11 w11  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn12 wb12 w12  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp12 wb12 w12  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn13 wb13 w13  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp13 wb13 w13  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn14 wb14 w14  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp14 wb14 w14  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbn15 wb15 w15  vss  vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Nwbp15 wb15 w15  vdd  vdd pmos_lvt l=20n nfin=1  $ static level, minimum size

* ---------------------------------------------------------------------------
* Units
* ---------------------------------------------------------------------------

* Each unit is a pull-up from a or b. The switches sit on the mixing node so
* that an idle unit's inner node never shares charge with it.
Nua0   ua0  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa0   mix  w0   ua0  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub0   ub0  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb0   mix  wb0  ub0  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua1   ua1  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa1   mix  w1   ua1  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub1   ub1  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb1   mix  wb1  ub1  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua2   ua2  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa2   mix  w2   ua2  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub2   ub2  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb2   mix  wb2  ub2  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua3   ua3  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa3   mix  w3   ua3  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub3   ub3  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb3   mix  wb3  ub3  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua4   ua4  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa4   mix  w4   ua4  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub4   ub4  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb4   mix  wb4  ub4  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua5   ua5  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa5   mix  w5   ua5  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub5   ub5  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb5   mix  wb5  ub5  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua6   ua6  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa6   mix  w6   ua6  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub6   ub6  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb6   mix  wb6  ub6  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua7   ua7  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa7   mix  w7   ua7  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub7   ub7  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb7   mix  wb7  ub7  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua8   ua8  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa8   mix  w8   ua8  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub8   ub8  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb8   mix  wb8  ub8  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua9   ua9  a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa9   mix  w9   ua9  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub9   ub9  b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb9   mix  wb9  ub9  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua10  ua10 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa10  mix  w10  ua10 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub10  ub10 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb10  mix  wb10 ub10 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua11  ua11 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa11  mix  w11  ua11 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub11  ub11 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb11  mix  wb11 ub11 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua12  ua12 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa12  mix  w12  ua12 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub12  ub12 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb12  mix  wb12 ub12 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua13  ua13 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa13  mix  w13  ua13 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub13  ub13 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb13  mix  wb13 ub13 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua14  ua14 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa14  mix  w14  ua14 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub14  ub14 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb14  mix  wb14 ub14 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nua15  ua15 a    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsa15  mix  w15  ua15 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nub15  ub15 b    vdd  vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix
Nsb15  mix  wb15 ub15 vdd pmos_rvt l=20n nfin=1  $ smallest unit, sets the mix slew with Cmix

* ---------------------------------------------------------------------------
* Reset and slew
* ---------------------------------------------------------------------------

* mix falls only when both taps are low, so the reset never fights the units.
Nrsta  rst  a    vss  vss nmos_lvt l=20n nfin=12 $ resets mix within T/8
Nrstb  mix  b    rst  vss nmos_lvt l=20n nfin=12 $ resets mix within T/8

* mix edge of 35 to 50 ps (10 to 90 %) at tt
Cmix   mix  vss {8f*cscale}

* ---------------------------------------------------------------------------
* Split to s and sbar
* ---------------------------------------------------------------------------

* The pass gate stands in for the inverter of the other path, and the keepers
* pull the two halves into step.
Nsqn   sq   mix  vss  vss nmos_lvt l=20n nfin=1  $ weak pull-down puts the trip late on the mix edge
Nsqp   sq   mix  vdd  vdd pmos_lvt l=20n nfin=3  $ fast reset of the split
Ntrim  trimb sq  trimb vss nmos_lvt l=20n nfin=2  $ half a code of delay on sq while trimb is low, 0.56 ps a fin
Npassn hp   vdd  sq   vss nmos_lvt l=20n nfin=2  $ delay of one inverter
Npassp hp   vss  sq   vdd pmos_lvt l=20n nfin=2  $ delay of one inverter
Ninvn  hn   sq   vss  vss nmos_lvt l=20n nfin=2  $ same size as pass gate
Ninvp  hn   sq   vdd  vdd pmos_lvt l=20n nfin=2  $ same size as pass gate
Nk1n   hp   hn   vss  vss nmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk1p   hp   hn   vdd  vdd pmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk2n   hn   hp   vss  vss nmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk2p   hn   hp   vdd  vdd pmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nson   s    hp   vss  vss nmos_lvt l=20n nfin=3  $ same as sbar pull-down
Nsop   s    hp   vdd  vdd pmos_lvt l=20n nfin=4  $ s rises with the fall of sbar
Nsbn   sbar hn   vss  vss nmos_lvt l=20n nfin=3  $ sbar falls with the rise of s
Nsbp   sbar hn   vdd  vdd pmos_lvt l=20n nfin=4  $ same as s pull-up
Nk3n   s    sbar vss  vss nmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk3p   s    sbar vdd  vdd pmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk4n   sbar s    vss  vss nmos_lvt l=20n nfin=1  $ keeper, a third of the drive
Nk4p   sbar s    vdd  vdd pmos_lvt l=20n nfin=1  $ keeper, a third of the drive

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwwb0  wb0  vss {0.15f*wire*cscale}
Cwwb1  wb1  vss {0.15f*wire*cscale}
Cwwb2  wb2  vss {0.15f*wire*cscale}
Cwwb3  wb3  vss {0.15f*wire*cscale}
Cwwb4  wb4  vss {0.15f*wire*cscale}
Cwwb5  wb5  vss {0.15f*wire*cscale}
Cwwb6  wb6  vss {0.15f*wire*cscale}
Cwwb7  wb7  vss {0.15f*wire*cscale}
Cwwb8  wb8  vss {0.15f*wire*cscale}
Cwwb9  wb9  vss {0.15f*wire*cscale}
Cwwb10 wb10 vss {0.15f*wire*cscale}
Cwwb11 wb11 vss {0.15f*wire*cscale}
Cwwb12 wb12 vss {0.15f*wire*cscale}
Cwwb13 wb13 vss {0.15f*wire*cscale}
Cwwb14 wb14 vss {0.15f*wire*cscale}
Cwwb15 wb15 vss {0.15f*wire*cscale}
Cwua0  ua0  vss {0.15f*wire*cscale}
Cwua1  ua1  vss {0.15f*wire*cscale}
Cwua2  ua2  vss {0.15f*wire*cscale}
Cwua3  ua3  vss {0.15f*wire*cscale}
Cwua4  ua4  vss {0.15f*wire*cscale}
Cwua5  ua5  vss {0.15f*wire*cscale}
Cwua6  ua6  vss {0.15f*wire*cscale}
Cwua7  ua7  vss {0.15f*wire*cscale}
Cwua8  ua8  vss {0.15f*wire*cscale}
Cwua9  ua9  vss {0.15f*wire*cscale}
Cwua10 ua10 vss {0.15f*wire*cscale}
Cwua11 ua11 vss {0.15f*wire*cscale}
Cwua12 ua12 vss {0.15f*wire*cscale}
Cwua13 ua13 vss {0.15f*wire*cscale}
Cwua14 ua14 vss {0.15f*wire*cscale}
Cwua15 ua15 vss {0.15f*wire*cscale}
Cwub0  ub0  vss {0.15f*wire*cscale}
Cwub1  ub1  vss {0.15f*wire*cscale}
Cwub2  ub2  vss {0.15f*wire*cscale}
Cwub3  ub3  vss {0.15f*wire*cscale}
Cwub4  ub4  vss {0.15f*wire*cscale}
Cwub5  ub5  vss {0.15f*wire*cscale}
Cwub6  ub6  vss {0.15f*wire*cscale}
Cwub7  ub7  vss {0.15f*wire*cscale}
Cwub8  ub8  vss {0.15f*wire*cscale}
Cwub9  ub9  vss {0.15f*wire*cscale}
Cwub10 ub10 vss {0.15f*wire*cscale}
Cwub11 ub11 vss {0.15f*wire*cscale}
Cwub12 ub12 vss {0.15f*wire*cscale}
Cwub13 ub13 vss {0.15f*wire*cscale}
Cwub14 ub14 vss {0.15f*wire*cscale}
Cwub15 ub15 vss {0.15f*wire*cscale}
Cwmix  mix  vss {0.15f*wire*cscale}
Cwrst  rst  vss {0.15f*wire*cscale}
Cwsq   sq   vss {0.15f*wire*cscale}
Cwhp   hp   vss {0.15f*wire*cscale}
Cwhn   hn   vss {0.15f*wire*cscale}
Cwtrim trimb vss {0.15f*wire*cscale}

.ends lane_interp
