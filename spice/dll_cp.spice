* ---------------------------------------------------------------------------
* dll_cp.spice         current-steering charge pump with dummy follower
* ---------------------------------------------------------------------------

.subckt dll_cp up dn vctrl ibias preset vdd vss

* ---------------------------------------------------------------------------
* Switch drive
* ---------------------------------------------------------------------------
* Each input makes its complement in an inverter and a delayed true copy in
* an always-on pass gate. The up inverter has a weak pull-down on purpose.
* Unskewed, the pmos switch turned on early and up pulses came out about
* 4 ps wider than dn pulses.

Nup_inv_p   up_n  up    vdd   vdd pmos_lvt  l=20n nfin=8   $ fast release of the up switch
Nup_inv_n   up_n  up    vss   vss nmos_lvt  l=20n nfin=2   $ slow turn-on, see above
Nup_pass_p  up_d  vss   up    vdd pmos_lvt  l=20n nfin=6   $ about one inverter delay
Nup_pass_n  up_d  vdd   up    vss nmos_lvt  l=20n nfin=6   $ about one inverter delay
Ndn_inv_p   dn_n  dn    vdd   vdd pmos_lvt  l=20n nfin=6   $ drives the 20-fin dump switch in about 8 ps
Ndn_inv_n   dn_n  dn    vss   vss nmos_lvt  l=20n nfin=6   $ as Ndn_inv_p
Ndn_pass_p  dn_d  vss   dn    vdd pmos_lvt  l=20n nfin=6   $ as Nup_pass_p
Ndn_pass_n  dn_d  vdd   dn    vss nmos_lvt  l=20n nfin=6   $ as Nup_pass_p

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Each source is an rvt device under an slvt cascode on the same gate. The
* threshold difference parks the source at about 0.13 V Vds, which leaves
* headroom for the switch at the ends of the window and keeps the current
* within a few percent from 0.2 to 0.8 of vdd.

Nsrc_p      src_p vbp   vdd   vdd pmos_rvt  l=40n nfin=384 $ 20 to 80 uA with 0.13 V Vsd, long for output resistance
Ncas_p      node_p vbp  src_p vdd pmos_slvt l=40n nfin=384 $ Vsg 0.13 V below Nsrc_p
Nsrc_n      src_n ibias vss   vss nmos_rvt  l=40n nfin=192 $ 2:1 with the ibias diode, 20 to 80 uA
Ncas_n      node_n ibias src_n vss nmos_slvt l=40n nfin=192 $ Vgs 0.13 V below Nsrc_n

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------

Nsw_up      vctrl up_n  node_p vdd pmos_slvt l=20n nfin=24 $ under 10 mV drop at 80 uA mid-window
Nsw_up_dump dummy up_d  node_p vdd pmos_slvt l=20n nfin=24 $ same as Nsw_up, so the source Vds does not move
Nsw_dn      vctrl dn_d  node_n vss nmos_slvt l=20n nfin=20 $ under 15 mV drop at 80 uA mid-window, smaller than the pmos to cut injection
Nsw_dn_dump dummy dn_n  node_n vss nmos_slvt l=20n nfin=20 $ same as Nsw_dn

* ---------------------------------------------------------------------------
* Dummy follower
* ---------------------------------------------------------------------------
* Unity-gain OTA holding the dummy node at vctrl. Its tail copies the full
* pump current, so it can return a one-sided pump current into the dummy
* node during acquisition. Cdummy carries the node through single pulses.

Nfol_a      mirror vctrl tail vss nmos_slvt l=40n nfin=64  $ slvt for input range down to 0.2 vdd, long for gain
Nfol_b      dummy dummy  tail vss nmos_slvt l=40n nfin=64  $ matches Nfol_a
Nfol_la     mirror mirror vdd vdd pmos_lvt  l=80n nfin=64  $ long for gain, offset near 3 mV mid-window
Nfol_lb     dummy mirror vdd  vdd pmos_lvt  l=80n nfin=64  $ matches Nfol_la
Nfol_tail   tail  ibias vss   vss nmos_rvt  l=40n nfin=192 $ copies Nsrc_n, 20 to 80 uA
Cdummy      dummy vss {40f*cscale}

* ---------------------------------------------------------------------------
* Up-source bias
* ---------------------------------------------------------------------------
* A copy of the sink at three quarters of a quarter feeds a quarter-size
* stacked pmos diode. The match servo below sinks the last quarter from the
* diode's middle node, and moves it to put up equal to dn at any vctrl.

Nbias_n     bias_n ibias  vss    vss nmos_rvt  l=40n nfin=36  $ 3/4 of a quarter of Nsrc_n, the servo adds the rest
Nbias_nc    vbp    ibias  bias_n vss nmos_slvt l=40n nfin=36  $ as Nbias_n
Nbias_p     bias_p vbp    vdd    vdd pmos_rvt  l=40n nfin=96  $ quarter of Nsrc_p
Nbias_pc    vbp    vbp    bias_p vdd pmos_slvt l=40n nfin=96  $ quarter of Ncas_p
Cvbp        vbp    vss    {20f*cscale}

* ---------------------------------------------------------------------------
* Match servo
* ---------------------------------------------------------------------------
* At ss the sink and the source leave saturation at opposite ends of the
* window, so no fixed copy holds up and dn together there. The replica is
* a quarter-size pump path with both switches on, and Rsense ties its node
* to vctrl. Any up/dn difference in the replica moves that node off vctrl,
* and the pair steers part of its tail into or away from the pmos diode
* until the difference is gone. The steering range is bounded by the tail
* (a quarter of the diode current either way), so a start from zero or a
* preset cannot run the bias far off, and the servo settles within 5 ns.

Nrep_src_p  rep_src_p  vbp     vdd        vdd pmos_rvt  l=40n nfin=96 $ quarter of Nsrc_p
Nrep_cas_p  rep_node_p vbp     rep_src_p  vdd pmos_slvt l=40n nfin=96 $ quarter of Ncas_p
Nrep_sw_p   rep        vss     rep_node_p vdd pmos_slvt l=20n nfin=6  $ quarter of Nsw_up, held on
Nrep_sw_n   rep        vdd     rep_node_n vss nmos_slvt l=20n nfin=5  $ quarter of Nsw_dn, held on
Nrep_cas_n  rep_node_n ibias   rep_src_n  vss nmos_slvt l=40n nfin=48 $ quarter of Ncas_n
Nrep_src_n  rep_src_n  ibias   vss        vss nmos_rvt  l=40n nfin=48 $ quarter of Nsrc_n
Rsense      rep        vctrl   {1e6*rscale}

* The pair sinks from bias_p, which sits near vdd, so it keeps its drain
* voltage with vctrl at 0.8 of vdd. Its wide short slvt devices need little
* Vgs, which leaves the tail 40 to 80 mV with vctrl at 0.2 of vdd.

Nstr_a      bias_p     vctrl   str_t      vss nmos_slvt l=20n nfin=96 $ weak inversion, low Vgs for the low end of the window
Nstr_b      vdd        rep     str_t      vss nmos_slvt l=20n nfin=96 $ matches Nstr_a
Nstr_tail   str_t      ibias   vss        vss nmos_rvt  l=40n nfin=24 $ half of a quarter of the pump current

* ---------------------------------------------------------------------------
* Preset to minimum delay
* ---------------------------------------------------------------------------

Npre_inv_p  preset_n preset vdd vdd pmos_lvt l=20n nfin=1  $ static level, minimum size
Npre_inv_n  preset_n preset vss vss nmos_lvt l=20n nfin=1  $ static level, minimum size
Npre        vctrl preset_n vdd vdd  pmos_lvt  l=20n nfin=4 $ 170 fF from 0 to vdd in under 5 ns

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_up_n       up_n        vss {0.15f*wire*cscale}
Cw_up_d       up_d        vss {0.15f*wire*cscale}
Cw_dn_n       dn_n        vss {0.15f*wire*cscale}
Cw_dn_d       dn_d        vss {0.15f*wire*cscale}
Cw_src_p      src_p       vss {0.15f*wire*cscale}
Cw_node_p     node_p      vss {0.15f*wire*cscale}
Cw_src_n      src_n       vss {0.15f*wire*cscale}
Cw_node_n     node_n      vss {0.15f*wire*cscale}
Cw_dummy      dummy       vss {0.15f*wire*cscale}
Cw_mirror     mirror      vss {0.15f*wire*cscale}
Cw_tail       tail        vss {0.15f*wire*cscale}
Cw_bias_n     bias_n      vss {0.15f*wire*cscale}
Cw_bias_p     bias_p      vss {0.15f*wire*cscale}
Cw_vbp        vbp         vss {0.15f*wire*cscale}
Cw_rep_src_p  rep_src_p   vss {0.15f*wire*cscale}
Cw_rep_node_p rep_node_p  vss {0.15f*wire*cscale}
Cw_rep        rep         vss {0.15f*wire*cscale}
Cw_rep_node_n rep_node_n  vss {0.15f*wire*cscale}
Cw_rep_src_n  rep_src_n   vss {0.15f*wire*cscale}
Cw_str_t      str_t       vss {0.15f*wire*cscale}
Cw_preset_n   preset_n    vss {0.15f*wire*cscale}

.ends dll_cp
