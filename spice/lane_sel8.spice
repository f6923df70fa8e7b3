* ---------------------------------------------------------------------------
* lane_sel8.spice      8:1 tap selector, tristate inverters
* ---------------------------------------------------------------------------

.subckt lane_sel8 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss mult=1

* select complements
Nselbn0 selb0 sel0  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp0 selb0 sel0  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn1 selb1 sel1  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp1 selb1 sel1  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn2 selb2 sel2  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp2 selb2 sel2  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn3 selb3 sel3  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp3 selb3 sel3  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn4 selb4 sel4  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp4 selb4 sel4  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn5 selb5 sel5  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp5 selb5 sel5  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn6 selb6 sel6  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp6 selb6 sel6  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbn7 selb7 sel7  vss vss nmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size
Nselbp7 selb7 sel7  vdd vdd pmos_lvt l=20n nfin=1 m={mult} $ static level, minimum size

* tap branches
* The tap devices sit at the rails and the select devices at out, so that an
* idle branch presents the same gate load to its tap and never couples to out.
Ntapp0  up0   tap0  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp0   out   selb0 up0 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn0   out   sel0  dn0 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn0  dn0   tap0  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp1  up1   tap1  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp1   out   selb1 up1 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn1   out   sel1  dn1 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn1  dn1   tap1  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp2  up2   tap2  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp2   out   selb2 up2 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn2   out   sel2  dn2 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn2  dn2   tap2  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp3  up3   tap3  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp3   out   selb3 up3 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn3   out   sel3  dn3 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn3  dn3   tap3  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp4  up4   tap4  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp4   out   selb4 up4 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn4   out   sel4  dn4 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn4  dn4   tap4  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp5  up5   tap5  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp5   out   selb5 up5 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn5   out   sel5  dn5 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn5  dn5   tap5  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp6  up6   tap6  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp6   out   selb6 up6 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn6   out   sel6  dn6 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn6  dn6   tap6  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Ntapp7  up7   tap7  vdd vdd pmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF
Nswp7   out   selb7 up7 vdd pmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Nswn7   out   sel7  dn7 vss nmos_lvt l=20n nfin=4 m={mult} $ same as tap device
Ntapn7  dn7   tap7  vss vss nmos_lvt l=20n nfin=4 m={mult} $ out falls in 15 ps into 1.5 fF

* wire loads
Cselb0 selb0 vss {0.15f*wire*cscale} m={mult}
Cup0   up0   vss {0.15f*wire*cscale} m={mult}
Cdn0   dn0   vss {0.15f*wire*cscale} m={mult}
Cselb1 selb1 vss {0.15f*wire*cscale} m={mult}
Cup1   up1   vss {0.15f*wire*cscale} m={mult}
Cdn1   dn1   vss {0.15f*wire*cscale} m={mult}
Cselb2 selb2 vss {0.15f*wire*cscale} m={mult}
Cup2   up2   vss {0.15f*wire*cscale} m={mult}
Cdn2   dn2   vss {0.15f*wire*cscale} m={mult}
Cselb3 selb3 vss {0.15f*wire*cscale} m={mult}
Cup3   up3   vss {0.15f*wire*cscale} m={mult}
Cdn3   dn3   vss {0.15f*wire*cscale} m={mult}
Cselb4 selb4 vss {0.15f*wire*cscale} m={mult}
Cup4   up4   vss {0.15f*wire*cscale} m={mult}
Cdn4   dn4   vss {0.15f*wire*cscale} m={mult}
Cselb5 selb5 vss {0.15f*wire*cscale} m={mult}
Cup5   up5   vss {0.15f*wire*cscale} m={mult}
Cdn5   dn5   vss {0.15f*wire*cscale} m={mult}
Cselb6 selb6 vss {0.15f*wire*cscale} m={mult}
Cup6   up6   vss {0.15f*wire*cscale} m={mult}
Cdn6   dn6   vss {0.15f*wire*cscale} m={mult}
Cselb7 selb7 vss {0.15f*wire*cscale} m={mult}
Cup7   up7   vss {0.15f*wire*cscale} m={mult}
Cdn7   dn7   vss {0.15f*wire*cscale} m={mult}

.ends lane_sel8
