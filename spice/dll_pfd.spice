* ---------------------------------------------------------------------------
* dll_pfd.spice        reset-type phase detector with arming flop
* ---------------------------------------------------------------------------

.subckt dll_pfd ref fb arm up dn vdd vss

* ---------------------------------------------------------------------------
* Ref flop, up
* ---------------------------------------------------------------------------
* Dynamic set-on-rising-edge cell. up_x precharges while ref is low and the
* cell is out of reset, and up_qn discharges on the next rising ref edge.
* rst holds up_x low, so an edge that arrives during reset is ignored.

Nup_pre_en  up_top rst   vdd   vdd  pmos_lvt  l=20n nfin=2 $ opens the precharge in reset, so Nup_clr never fights it
Nup_pre     up_x  ref   up_top vdd pmos_lvt  l=20n nfin=2 $ charges up_x in half a period
Nup_clr     up_x  rst   vss   vss  nmos_lvt  l=20n nfin=2 $ empties up_x within the reset pulse
Nup_eval    up_qn ref   up_mid vss nmos_lvt  l=20n nfin=3 $ sets the cell within 6 ps of the ref edge
Nup_eval_x  up_mid up_x vss   vss  nmos_lvt  l=20n nfin=3 $ as Nup_eval
Nup_set     up_qn rst_n vdd   vdd  pmos_lvt  l=20n nfin=5 $ lifts up_qn in 7 ps, sets the reset delay
Nup_keep    up_qn up    vdd   vdd  pmos_lvt  l=40n nfin=1 $ weak half keeper, also gives a DC solution
Nup_out_p   up    up_qn vdd   vdd  pmos_lvt  l=20n nfin=7 $ one fin under the dn side, trims the pump's wider up pulse
Nup_out_n   up    up_qn vss   vss  nmos_lvt  l=20n nfin=8 $ drives the pump's switch drivers, about 3 fF

* ---------------------------------------------------------------------------
* Fb flop, dn
* ---------------------------------------------------------------------------

Ndn_pre_en  dn_top rst   vdd   vdd  pmos_lvt  l=20n nfin=2 $ as the ref flop
Ndn_pre     dn_x  fb    dn_top vdd pmos_lvt  l=20n nfin=2 $ as the ref flop
Ndn_clr     dn_x  rst   vss   vss  nmos_lvt  l=20n nfin=2 $ as the ref flop
Ndn_eval    dn_qn fb    dn_mid vss nmos_lvt  l=20n nfin=3 $ as the ref flop
Ndn_eval_x  dn_mid dn_x vss   vss  nmos_lvt  l=20n nfin=3 $ as the ref flop
Ndn_set     dn_qn rst_n vdd   vdd  pmos_lvt  l=20n nfin=5 $ as the ref flop
Ndn_keep    dn_qn dn    vdd   vdd  pmos_lvt  l=40n nfin=1 $ as the ref flop
Ndn_out_p   dn    dn_qn vdd   vdd  pmos_lvt  l=20n nfin=8 $ as Nup_out_n
Ndn_out_n   dn    dn_qn vss   vss  nmos_lvt  l=20n nfin=8 $ as Nup_out_n

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* rst_n = not (armed_n or (up and dn)) in one AOI gate. The path from the
* second output through the AOI, the set device and the output inverter
* is the reset delay, about 20 ps at tt.

Naoi_p_arm  aoi_top armed_n vdd vdd pmos_lvt l=20n nfin=2 $ series stack of two, 2 fins each
Naoi_p_up   rst_n up    aoi_top vdd pmos_lvt l=20n nfin=2 $ as Naoi_p_arm
Naoi_p_dn   rst_n dn    aoi_top vdd pmos_lvt l=20n nfin=2 $ as Naoi_p_arm
Naoi_n_arm  rst_n armed_n vss vss  nmos_lvt  l=20n nfin=1 $ holds reset, not timing critical
Naoi_n_up   rst_n up    aoi_mid vss nmos_lvt l=20n nfin=3 $ series pair sets the reset edge
Naoi_n_dn   aoi_mid dn  vss   vss  nmos_lvt  l=20n nfin=3 $ as Naoi_n_up
Nrst_p      rst   rst_n vdd   vdd  pmos_lvt  l=20n nfin=2 $ drives 8 fins of clear and precharge gates
Nrst_n      rst   rst_n vss   vss  nmos_lvt  l=20n nfin=2 $ as Nrst_p

* ---------------------------------------------------------------------------
* Arming flop
* ---------------------------------------------------------------------------
* TSPC flop on ref sampling arm. Its output armed_n holds both detector
* cells in reset until a ref edge finds arm high, so the first edge the
* detector then sees is fb. The keeper holds only the idle (high) state,
* so the detector always starts idle, and ref refreshes the armed state.

Narm_1p     arm_a arm   vdd   vdd  pmos_lvt  l=20n nfin=1 $ minimum, arm is a slow level
Narm_2p     arm_b ref   arm_a vdd  pmos_lvt  l=20n nfin=1 $ minimum clock load on ref
Narm_1n     arm_b arm   vss   vss  nmos_lvt  l=20n nfin=1 $ minimum
Narm_3p     arm_c ref   vdd   vdd  pmos_lvt  l=20n nfin=1 $ minimum clock load on ref
Narm_2n     arm_c arm_b arm_d vss  nmos_lvt  l=20n nfin=2 $ stage 2 beats stage 3, no glitch on armed_n
Narm_3n     arm_d ref   vss   vss  nmos_lvt  l=20n nfin=2 $ as Narm_2n
Narm_4p     armed_n arm_c vdd vdd  pmos_lvt  l=20n nfin=2 $ returns armed_n to idle within 10 ps
Narm_4n     armed_n ref arm_e vss  nmos_lvt  l=20n nfin=1 $ slower than stage 2, still beats the keeper
Narm_5n     arm_e arm_c vss   vss  nmos_lvt  l=20n nfin=1 $ as Narm_4n
Narm_inv_p  armed armed_n vdd vdd  pmos_lvt  l=20n nfin=1 $ keeper feedback only
Narm_inv_n  armed armed_n vss vss  nmos_lvt  l=20n nfin=1 $ keeper feedback only
Narm_keep_p armed_n armed vdd vdd  pmos_lvt  l=40n nfin=1 $ weak, long

* ---------------------------------------------------------------------------
* Fb load copy
* ---------------------------------------------------------------------------
* The clock devices of the arming flop repeated on fb, so ref and fb carry
* equal loads.

Nfb_2p      vdd   fb    vdd   vdd  pmos_lvt  l=20n nfin=1 $ as Narm_2p
Nfb_3p      vdd   fb    vdd   vdd  pmos_lvt  l=20n nfin=1 $ as Narm_3p
Nfb_3n      vss   fb    vss   vss  nmos_lvt  l=20n nfin=2 $ as Narm_3n
Nfb_4n      vss   fb    vss   vss  nmos_lvt  l=20n nfin=1 $ as Narm_4n

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_up_top   up_top  vss {0.15f*wire*cscale}
Cw_up_x     up_x    vss {0.15f*wire*cscale}
Cw_up_qn    up_qn   vss {0.15f*wire*cscale}
Cw_up_mid   up_mid  vss {0.15f*wire*cscale}
Cw_dn_top   dn_top  vss {0.15f*wire*cscale}
Cw_dn_x     dn_x    vss {0.15f*wire*cscale}
Cw_dn_qn    dn_qn   vss {0.15f*wire*cscale}
Cw_dn_mid   dn_mid  vss {0.15f*wire*cscale}
Cw_aoi_top  aoi_top vss {0.15f*wire*cscale}
Cw_aoi_mid  aoi_mid vss {0.15f*wire*cscale}
Cw_rst_n    rst_n   vss {0.15f*wire*cscale}
Cw_rst      rst     vss {0.15f*wire*cscale}
Cw_arm_a    arm_a   vss {0.15f*wire*cscale}
Cw_arm_b    arm_b   vss {0.15f*wire*cscale}
Cw_arm_c    arm_c   vss {0.15f*wire*cscale}
Cw_arm_d    arm_d   vss {0.15f*wire*cscale}
Cw_arm_e    arm_e   vss {0.15f*wire*cscale}
Cw_armed_n  armed_n vss {0.15f*wire*cscale}
Cw_armed    armed   vss {0.15f*wire*cscale}

.ends dll_pfd
