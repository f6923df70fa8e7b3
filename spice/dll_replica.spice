* ---------------------------------------------------------------------------
* dll_replica.spice    replica bias from vctrl to vbn and vbp
* ---------------------------------------------------------------------------

.subckt dll_replica vctrl vbn vbp en vdd vss

* Control input
* vctrl drives one gate and nothing else. The input current rises faster
* than linearly over the window, which offsets part of the 1/I law of the
* stage delay. The line gain still falls about 3.5:1 from the slow lock
* threshold to the fast one at tt.
N1  in_d  vctrl tail  vss nmos_slvt l=20n  nfin=2  $ 0 to about 45 uA over the window, 1.85:1 band tuning inside the lock window
N2  tail  en    vss   vss nmos_lvt  l=20n  nfin=8  $ 35 mV drop at the fast end of the window, part of the input curve

* Floor current
* Keeps the line toggling with vctrl at the slow rail, so that the line never
* stops and the detector never pairs the wrong edges.
N3  in_d  en    vss   vss nmos_lvt  l=80n  nfin=1  $ about 24 uA, sets the slow-end delay

* Input mirror
N4  in_d  in_d  vdd   vdd pmos_lvt  l=20n  nfin=10 $ low overdrive, leaves the input headroom
N5  vbn   in_d  vdd   vdd pmos_lvt  l=20n  nfin=17 $ gain of 1.7 into the nmos diode

* Stage bias
* Same channel length and flavour as the starving devices, so that a stage
* carries a fixed multiple of the diode current at every corner.
N6  vbn   vbn   vss   vss nmos_slvt l=160n nfin=16 $ stage nmos carries 3.25x, 40 to 80 uA here
N7  vbp   vbn   vss   vss nmos_slvt l=160n nfin=16 $ copies N6 into the pmos diode
N8  vbp   vbp   vdd   vdd pmos_slvt l=160n nfin=24 $ stage pmos carries 3x

* Disable
* en=0 turns off the input and the floor and pulls in_d and vbp to vdd, so the
* pmos starving devices are off and the line holds its last state.
N9  in_d  en    vdd   vdd pmos_lvt  l=20n  nfin=1  $ pull-up only
N10 vbp   en    vdd   vdd pmos_lvt  l=20n  nfin=1  $ pull-up only

* Wire loads
C1  in_d  vss {0.15f*wire*cscale}
C2  tail  vss {0.15f*wire*cscale}

.ends dll_replica
