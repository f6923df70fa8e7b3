* ---------------------------------------------------------------------------
* dll_bias.spice       pump bias from one resistor, two-bit setting
* ---------------------------------------------------------------------------

.subckt dll_bias en ip0 ip1 ibias vdd vss

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

Nen_p    en_n  en    vdd  vdd pmos_lvt  l=20n nfin=1   $ static level, minimum size
Nen_n    en_n  en    vss  vss nmos_lvt  l=20n nfin=1   $ static level, minimum size

* ---------------------------------------------------------------------------
* Reference, about 10 uA at tt
* ---------------------------------------------------------------------------
* The current is (vdd - Vgs)/R, so it follows rscale and the supply.

Nref_sw  rtop  en_n  vdd  vdd pmos_lvt  l=20n nfin=4   $ 2 mV drop at 10 uA
Rref     rtop  ref   {36k*rscale}
Nref     ref   ref   vss  vss nmos_lvt  l=40n nfin=4   $ same unit as the copies, Vgs near 0.33 V
Nref_off ref   en_n  vss  vss nmos_lvt  l=20n nfin=1   $ holds the mirror off when disabled

* ---------------------------------------------------------------------------
* Setting, 1 + ip0 + 2*ip1 units
* ---------------------------------------------------------------------------

Ncopy0   copy0 ref   vss  vss nmos_lvt  l=40n nfin=4   $ one unit, always on when enabled
Nsel0    sum   en    copy0 vss nmos_lvt l=20n nfin=4   $ 5 mV drop, keeps the copy Vds near the reference
Ncopy1   copy1 ref   vss  vss nmos_lvt  l=40n nfin=4   $ one unit
Nsel1    sum   ip0   copy1 vss nmos_lvt l=20n nfin=4   $ as Nsel0
Ncopy2   copy2 ref   vss  vss nmos_lvt  l=40n nfin=8   $ two units
Nsel2    sum   ip1   copy2 vss nmos_lvt l=20n nfin=8   $ twice Nsel0 for the same drop

* ---------------------------------------------------------------------------
* Turn-around and ibias diode
* ---------------------------------------------------------------------------
* The diode is stacked like the pump's sink (rvt source under an slvt device
* at the same gate), so its lower device sits at the pump source's Vds and the
* copy ratio holds over vctrl and corners.

Nsum     sum   sum   vdd  vdd pmos_lvt  l=40n nfin=16  $ 1:1 with Nturn, 10 to 40 uA
Nturn    ibias sum   vdd  vdd pmos_lvt  l=40n nfin=16  $ 1:1 with Nsum
Ndiode_c ibias ibias diode vss nmos_slvt l=40n nfin=96 $ half of the pump cascode at half its current
Ndiode   diode ibias vss  vss nmos_rvt  l=40n nfin=96  $ half of the pump source at half its current
Nib_off  ibias en_n  vss  vss nmos_lvt  l=20n nfin=1   $ turns the pump and follower off

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_en_n  en_n  vss {0.15f*wire*cscale}
Cw_rtop  rtop  vss {0.15f*wire*cscale}
Cw_ref   ref   vss {0.15f*wire*cscale}
Cw_copy0 copy0 vss {0.15f*wire*cscale}
Cw_copy1 copy1 vss {0.15f*wire*cscale}
Cw_copy2 copy2 vss {0.15f*wire*cscale}
Cw_sum   sum   vss {0.15f*wire*cscale}
Cw_diode diode vss {0.15f*wire*cscale}

.ends dll_bias
