* ---------------------------------------------------------------------------
* dll_stage.spice      starved pseudo-differential delay stage
* ---------------------------------------------------------------------------

.subckt dll_stage in_p in_n out_p out_n vbn vbp b0 b1 vdd vss

* Starving devices
* One pair is shared by both halves: at every edge one output rises through
* the pmos and the other falls through the nmos, never two of a kind at once.
* Long channels keep the overdrive up at a few uA a fin, which lowers gm/I
* and with it the delay spread from threshold mismatch.
N1  vp     vbp   vdd  vdd pmos_slvt l=160n nfin=80 $ 3.33x replica diode, rise and fall delays within 1 ps at tt
N2  vn     vbn   vss  vss nmos_slvt l=160n nfin=52 $ 3.25x replica diode

* Inverter switches
N3  out_p  in_n  vp   vdd pmos_lvt  l=20n  nfin=64 $ fins set by threshold offset on a 60 ps input edge
N4  out_p  in_n  vn   vss nmos_lvt  l=20n  nfin=48 $ fins set by threshold offset on a 60 ps input edge
N5  out_n  in_p  vp   vdd pmos_lvt  l=20n  nfin=64 $ as N3
N6  out_n  in_p  vn   vss nmos_lvt  l=20n  nfin=48 $ as N4

* Cross-coupled keepers
* Tied to the real rails. Keepers on the starved rails add no current of
* their own, so the odd and even taps drifted apart. One fin stays well
* under the floor current, and the line never stalls.
N7  out_p  out_n vss  vss nmos_lvt  l=20n  nfin=1  $ under a third of the floor current
N8  out_p  out_n vdd  vdd pmos_lvt  l=20n  nfin=1  $ under a third of the floor current
N9  out_n  out_p vss  vss nmos_lvt  l=20n  nfin=1  $ as N7
N10 out_n  out_p vdd  vdd pmos_lvt  l=20n  nfin=1  $ as N8

* Band capacitors
* The switches sit at the ground end, where they conduct both ways, so the
* band load is the same for rising and falling edges.
* Band 3 carries a third capacitor, switched by b0 onto the b1 switch, so
* that it joins only when both bits are set. At 0.735 V the fast devices
* run faster hot at the slow end of the window, and band 3 needs 24 fF
* there, while a larger binary unit would part bands 0 and 1 at ss.
N11 cap0_p b0    vss    vss nmos_lvt  l=20n  nfin=8  $ about 1.5 kohm, 10 ps with the 6 fF unit
N12 cap0_n b0    vss    vss nmos_lvt  l=20n  nfin=8  $ as N11
N13 cap1_p b1    vss    vss nmos_lvt  l=20n  nfin=16 $ twice N11 for twice the capacitor
N14 cap1_n b1    vss    vss nmos_lvt  l=20n  nfin=16 $ as N13
N15 cap3_p b0    cap1_p vss nmos_lvt  l=20n  nfin=4  $ floats on C5 in bands 0 to 2, so its drain is kept small
N16 cap3_n b0    cap1_n vss nmos_lvt  l=20n  nfin=4  $ as N15
C1  out_p  cap0_p {6f*cscale}
C2  out_n  cap0_n {6f*cscale}
C3  out_p  cap1_p {12f*cscale}
C4  out_n  cap1_n {12f*cscale}
C5  out_p  cap3_p {6f*cscale}
C6  out_n  cap3_n {6f*cscale}

* Wire loads
C7  vp     vss {0.15f*wire*cscale}
C8  vn     vss {0.15f*wire*cscale}
C9  cap0_p vss {0.15f*wire*cscale}
C10 cap0_n vss {0.15f*wire*cscale}
C11 cap1_p vss {0.15f*wire*cscale}
C12 cap1_n vss {0.15f*wire*cscale}
C13 cap3_p vss {0.15f*wire*cscale}
C14 cap3_n vss {0.15f*wire*cscale}

.ends dll_stage
