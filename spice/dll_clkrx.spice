* ---------------------------------------------------------------------------
* dll_clkrx.spice      divider clock receiver on the input pair
* ---------------------------------------------------------------------------
* The divider that clocks the logic must run before the bias is enabled, so
* it cannot take its clock from the line, and a buffer on one side of the
* input buffer's pair skews the pair that drives stage 0 (design note "Tap
* spacing after the divider's clock moved"). This receiver takes its clock
* from the macro's input pins instead and puts the same gate load on ck_p and
* ck_n, so that in_p and in_n carry stage 0 alone. Its delay is not matched
* to anything: the logic reads the sampler through flops of its own. The
* edge figures beside the devices come from a deck of this receiver and
* clk_div8 alone at tt, 3.2 GHz, 25 ps source edges through 100 ohm.

.subckt dll_clkrx ck_p ck_n clk vdd vss

* Input inverters, one a side
N1  mid_p ck_p  vss vss nmos_lvt l=20n nfin=4  $ small gate load on the input pin; 6.5 ps edge (20-80 %) into N5 at tt
N2  mid_p ck_p  vdd vdd pmos_lvt l=20n nfin=5  $ matched to N1
N3  mid_n ck_n  vss vss nmos_lvt l=20n nfin=4  $ same gate load on ck_n as N1 puts on ck_p
N4  mid_n ck_n  vdd vdd pmos_lvt l=20n nfin=5  $ as N2

* Output inverter
N5  clk   mid_p vss vss nmos_lvt l=20n nfin=8  $ drives the divider's 18 clocked fins; 3 ps edge (20-80 %) at tt
N6  clk   mid_p vdd vdd pmos_lvt l=20n nfin=10 $ matched to N5
N7  clk_n mid_n vss vss nmos_lvt l=20n nfin=8  $ same load on mid_n as N5 puts on mid_p, so both sides switch alike
N8  clk_n mid_n vdd vdd pmos_lvt l=20n nfin=10 $ as N6

* Wire loads
C1  mid_p vss {0.15f*wire*cscale}
C2  mid_n vss {0.15f*wire*cscale}
C3  clk_n vss {0.15f*wire*cscale}

.ends dll_clkrx
