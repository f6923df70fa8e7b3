* ---------------------------------------------------------------------------
* dll_tapbuf.spice     tap buffer driving the four-lane trunk
* ---------------------------------------------------------------------------

.subckt dll_tapbuf in out vdd vss

* Input inverter
* The stage output edge lasts 50 to 80 ps, so a threshold offset here turns
* straight into tap delay. The fin count is set by that, not by drive.
N1  mid in  vss vss nmos_lvt l=20n nfin=32 $ 0.21 ps sigma on the line's edge
N2  mid in  vdd vdd pmos_lvt l=20n nfin=32 $ 0.13 ps sigma on the line's edge

* Trunk driver
N3  out mid vss vss nmos_lvt l=20n nfin=24 $ 30 fF trunk in 17 ps (20-80 %)
N4  out mid vdd vdd pmos_lvt l=20n nfin=28 $ matched to N3

* Wire loads
C1  mid vss {0.15f*wire*cscale}

.ends dll_tapbuf
