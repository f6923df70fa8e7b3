* ---------------------------------------------------------------------------
* dll_window.spice     clocked window comparator on vctrl
* ---------------------------------------------------------------------------

.subckt dll_window vctrl clk low high vdd vss

* ---------------------------------------------------------------------------
* Thresholds
* ---------------------------------------------------------------------------
* 200 kohm in all draws 3.5 uA. The capacitors hold each tap against the
* little charge that the preamplifier gates return.

R1  vdd       ref_h   {40k*rscale}
R2  ref_h     ref_l   {120k*rscale}
R3  ref_l     vss     {40k*rscale}
C1  ref_h     vss     {20f*cscale}
C2  ref_l     vss     {20f*cscale}

N1  clkb      clk       vss       vss nmos_lvt l=20n nfin=2 $ drives the tail and reset gates of the low comparator
N2  clkb      clk       vdd       vdd pmos_lvt l=20n nfin=2 $ same as N1

* ---------------------------------------------------------------------------
* High comparator, vctrl against 0.8 vdd
* ---------------------------------------------------------------------------
* A resistor-loaded pair isolates vctrl from the sense amplifier, whose full
* swing would otherwise reach the loop capacitor through the gate-drain
* capacitance of its input pair.

R4  pre_h_t   vss     {130k*rscale}
R5  vdd       pre_h_a {100k*rscale}
R6  vdd       pre_h_b {100k*rscale}
N3  pre_h_a   vctrl     pre_h_t   vss nmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N4  pre_h_b   ref_h     pre_h_t   vss nmos_lvt l=40n nfin=2 $ same as N3

N5  sense_h_t clk       vss       vss nmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N6  sense_h_x pre_h_a   sense_h_t vss nmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N7  sense_h_y pre_h_b   sense_h_t vss nmos_lvt l=20n nfin=2 $ same as N6
N8  sense_h_a sense_h_b sense_h_x vss nmos_lvt l=20n nfin=2 $ cross-coupled pair
N9  sense_h_b sense_h_a sense_h_y vss nmos_lvt l=20n nfin=2 $ same as N8
N10 sense_h_a sense_h_b vdd       vdd pmos_lvt l=20n nfin=2 $ same as N8
N11 sense_h_b sense_h_a vdd       vdd pmos_lvt l=20n nfin=2 $ same as N8
N12 sense_h_a clk       vdd       vdd pmos_lvt l=20n nfin=2 $ precharge within the 1.25 ns low phase
N13 sense_h_b clk       vdd       vdd pmos_lvt l=20n nfin=2 $ same as N12

* output latch, set through the strong pull-ups
N14 high      sense_h_b vdd       vdd pmos_lvt l=20n nfin=4 $ overpowers N19 by four to one
N15 high_n    sense_h_a vdd       vdd pmos_lvt l=20n nfin=4 $ overpowers N17 by four to one
N16 high_n    high      vdd       vdd pmos_lvt l=20n nfin=1 $ weak keeper
N17 high_n    high      vss       vss nmos_lvt l=20n nfin=1 $ weak keeper
N18 high      high_n    vdd       vdd pmos_lvt l=20n nfin=1 $ weak keeper
N19 high      high_n    vss       vss nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Low comparator, vctrl against 0.2 vdd
* ---------------------------------------------------------------------------
* Mirror of the high comparator in PMOS, because an NMOS pair has no
* headroom at 0.14 V.

R7  vdd       pre_l_t {130k*rscale}
R8  pre_l_a   vss     {100k*rscale}
R9  pre_l_b   vss     {100k*rscale}
N20 pre_l_a   vctrl     pre_l_t   vdd pmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N21 pre_l_b   ref_l     pre_l_t   vdd pmos_lvt l=40n nfin=2 $ same as N20

N22 sense_l_t clkb      vdd       vdd pmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N23 sense_l_x pre_l_a   sense_l_t vdd pmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N24 sense_l_y pre_l_b   sense_l_t vdd pmos_lvt l=20n nfin=2 $ same as N23
N25 sense_l_a sense_l_b sense_l_x vdd pmos_lvt l=20n nfin=2 $ cross-coupled pair
N26 sense_l_b sense_l_a sense_l_y vdd pmos_lvt l=20n nfin=2 $ same as N25
N27 sense_l_a sense_l_b vss       vss nmos_lvt l=20n nfin=2 $ same as N25
N28 sense_l_b sense_l_a vss       vss nmos_lvt l=20n nfin=2 $ same as N25
N29 sense_l_a clkb      vss       vss nmos_lvt l=20n nfin=2 $ discharge within the 1.25 ns low phase
N30 sense_l_b clkb      vss       vss nmos_lvt l=20n nfin=2 $ same as N29

* output latch, set through the strong pull-downs
N31 low_n     sense_l_b vss       vss nmos_lvt l=20n nfin=4 $ overpowers N35 by four to one
N32 low       sense_l_a vss       vss nmos_lvt l=20n nfin=4 $ overpowers N33 by four to one
N33 low       low_n     vdd       vdd pmos_lvt l=20n nfin=1 $ weak keeper
N34 low       low_n     vss       vss nmos_lvt l=20n nfin=1 $ weak keeper
N35 low_n     low       vdd       vdd pmos_lvt l=20n nfin=1 $ weak keeper
N36 low_n     low       vss       vss nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

C3  clkb      vss     {0.15f*wire*cscale}
C4  ref_h     vss     {0.15f*wire*cscale}
C5  ref_l     vss     {0.15f*wire*cscale}
C6  pre_h_t   vss     {0.15f*wire*cscale}
C7  pre_h_a   vss     {0.15f*wire*cscale}
C8  pre_h_b   vss     {0.15f*wire*cscale}
C9  sense_h_t vss     {0.15f*wire*cscale}
C10 sense_h_x vss     {0.15f*wire*cscale}
C11 sense_h_y vss     {0.15f*wire*cscale}
C12 sense_h_a vss     {0.15f*wire*cscale}
C13 sense_h_b vss     {0.15f*wire*cscale}
C14 high_n    vss     {0.15f*wire*cscale}
C15 pre_l_t   vss     {0.15f*wire*cscale}
C16 pre_l_a   vss     {0.15f*wire*cscale}
C17 pre_l_b   vss     {0.15f*wire*cscale}
C18 sense_l_t vss     {0.15f*wire*cscale}
C19 sense_l_x vss     {0.15f*wire*cscale}
C20 sense_l_y vss     {0.15f*wire*cscale}
C21 sense_l_a vss     {0.15f*wire*cscale}
C22 sense_l_b vss     {0.15f*wire*cscale}
C23 low_n     vss     {0.15f*wire*cscale}

.ends dll_window
