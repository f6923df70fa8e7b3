* ---------------------------------------------------------------------------
* dll_inbuf.spice      pseudo-differential input clock buffer
* ---------------------------------------------------------------------------

.subckt dll_inbuf ck_p ck_n in_p in_n vdd vss

* Input inverters
N1  mid_p ck_p  vss   vss nmos_lvt l=20n nfin=8  $ sharp edge into the output stage
N2  mid_p ck_p  vdd   vdd pmos_lvt l=20n nfin=10 $ matched to N1
N3  mid_n ck_n  vss   vss nmos_lvt l=20n nfin=8  $ as N1
N4  mid_n ck_n  vdd   vdd pmos_lvt l=20n nfin=10 $ as N2

* Output inverters
N5  in_p  mid_p vss   vss nmos_lvt l=60n nfin=16 $ 10 ps edge into stage 1, twice the fins of a 20n device for skew
N6  in_p  mid_p vdd   vdd pmos_lvt l=60n nfin=20 $ matched to N5
N7  in_n  mid_n vss   vss nmos_lvt l=60n nfin=16 $ as N5
N8  in_n  mid_n vdd   vdd pmos_lvt l=60n nfin=20 $ as N6

* Cross-coupled keeper
N9  in_p  in_n  vss   vss nmos_lvt l=20n nfin=2  $ aligns the two crossings
N10 in_p  in_n  vdd   vdd pmos_lvt l=20n nfin=2  $ as N9
N11 in_n  in_p  vss   vss nmos_lvt l=20n nfin=2  $ as N9
N12 in_n  in_p  vdd   vdd pmos_lvt l=20n nfin=2  $ as N9

* Wire loads
C1  mid_p vss {0.15f*wire*cscale}
C2  mid_n vss {0.15f*wire*cscale}

.ends dll_inbuf
