* ---------------------------------------------------------------------------
* dll_window.spice     clocked window comparator on vctrl
* ---------------------------------------------------------------------------

.subckt dll_window vctrl clk low high lock_low lock_high vdd vss

* ---------------------------------------------------------------------------
* Thresholds
* ---------------------------------------------------------------------------
* 200 kohm in all draws 3.5 uA. The capacitors hold each tap against the
* little charge that the preamplifier gates return.

R1  vdd         ref_h       {40k*rscale}
R2  ref_h       ref_lh      {20k*rscale}
R3  ref_lh      ref_ll      {80k*rscale}
R4  ref_ll      ref_l       {20k*rscale}
R5  ref_l       vss         {40k*rscale}
C1  ref_h       vss         {20f*cscale}
C2  ref_l       vss         {20f*cscale}
C27 ref_lh      vss         {20f*cscale}
C28 ref_ll      vss         {20f*cscale}

N1  clkb        clk         vss         vss         nmos_lvt l=20n nfin=2 $ drives the tails and resets of the two pmos comparators
N2  clkb        clk         vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N1

* ---------------------------------------------------------------------------
* High comparator, vctrl against 0.8 vdd
* ---------------------------------------------------------------------------
* A resistor-loaded pair isolates vctrl from the sense amplifier, whose full
* swing would otherwise reach the loop capacitor through the gate-drain
* capacitance of its input pair.

R6  pre_h_t     vss         {130k*rscale}
R7  vdd         pre_h_a     {100k*rscale}
R8  vdd         pre_h_b     {100k*rscale}
N3  pre_h_a     vctrl       pre_h_t     vss         nmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N4  pre_h_b     ref_h       pre_h_t     vss         nmos_lvt l=40n nfin=2 $ same as N3

N5  sense_h_t   clk         vss         vss         nmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N6  sense_h_x   pre_h_a     sense_h_t   vss         nmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N7  sense_h_y   pre_h_b     sense_h_t   vss         nmos_lvt l=20n nfin=2 $ same as N6
N8  sense_h_a   sense_h_b   sense_h_x   vss         nmos_lvt l=20n nfin=2 $ cross-coupled pair
N9  sense_h_b   sense_h_a   sense_h_y   vss         nmos_lvt l=20n nfin=2 $ same as N8
N10 sense_h_a   sense_h_b   vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N8
N11 sense_h_b   sense_h_a   vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N8
N12 sense_h_a   clk         vdd         vdd         pmos_lvt l=20n nfin=2 $ precharge within the 1.25 ns low phase
N13 sense_h_b   clk         vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N12

* output latch, set through the strong pull-ups
N14 high        sense_h_b   vdd         vdd         pmos_lvt l=20n nfin=4 $ overpowers N19 by four to one
N15 high_n      sense_h_a   vdd         vdd         pmos_lvt l=20n nfin=4 $ overpowers N17 by four to one
N16 high_n      high        vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N17 high_n      high        vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper
N18 high        high_n      vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N19 high        high_n      vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Low comparator, vctrl against 0.2 vdd
* ---------------------------------------------------------------------------
* Mirror of the high comparator in PMOS, because an NMOS pair has no
* headroom at 0.14 V.

R9  vdd         pre_l_t     {130k*rscale}
R10 pre_l_a     vss         {100k*rscale}
R11 pre_l_b     vss         {100k*rscale}
N20 pre_l_a     vctrl       pre_l_t     vdd         pmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N21 pre_l_b     ref_l       pre_l_t     vdd         pmos_lvt l=40n nfin=2 $ same as N20

N22 sense_l_t   clkb        vdd         vdd         pmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N23 sense_l_x   pre_l_a     sense_l_t   vdd         pmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N24 sense_l_y   pre_l_b     sense_l_t   vdd         pmos_lvt l=20n nfin=2 $ same as N23
N25 sense_l_a   sense_l_b   sense_l_x   vdd         pmos_lvt l=20n nfin=2 $ cross-coupled pair
N26 sense_l_b   sense_l_a   sense_l_y   vdd         pmos_lvt l=20n nfin=2 $ same as N25
N27 sense_l_a   sense_l_b   vss         vss         nmos_lvt l=20n nfin=2 $ same as N25
N28 sense_l_b   sense_l_a   vss         vss         nmos_lvt l=20n nfin=2 $ same as N25
N29 sense_l_a   clkb        vss         vss         nmos_lvt l=20n nfin=2 $ discharge within the 1.25 ns low phase
N30 sense_l_b   clkb        vss         vss         nmos_lvt l=20n nfin=2 $ same as N29

* output latch, set through the strong pull-downs
N31 low_n       sense_l_b   vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N35 by four to one
N32 low         sense_l_a   vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N33 by four to one
N33 low         low_n       vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N34 low         low_n       vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper
N35 low_n       low         vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N36 low_n       low         vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Lock-window fast comparator, vctrl against 0.7 vdd
* ---------------------------------------------------------------------------
* Same circuit as the comparator above, on its own ladder tap.

R12 pre_lh_t    vss         {130k*rscale}
R13 vdd         pre_lh_a    {100k*rscale}
R14 vdd         pre_lh_b    {100k*rscale}
N37 pre_lh_a    vctrl       pre_lh_t    vss         nmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N38 pre_lh_b    ref_lh      pre_lh_t    vss         nmos_lvt l=40n nfin=2 $ same as N37

N39 sense_lh_t  clk         vss         vss         nmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N40 sense_lh_x  pre_lh_a    sense_lh_t  vss         nmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N41 sense_lh_y  pre_lh_b    sense_lh_t  vss         nmos_lvt l=20n nfin=2 $ same as N40
N42 sense_lh_a  sense_lh_b  sense_lh_x  vss         nmos_lvt l=20n nfin=2 $ cross-coupled pair
N43 sense_lh_b  sense_lh_a  sense_lh_y  vss         nmos_lvt l=20n nfin=2 $ same as N42
N44 sense_lh_a  sense_lh_b  vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N42
N45 sense_lh_b  sense_lh_a  vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N42
N46 sense_lh_a  clk         vdd         vdd         pmos_lvt l=20n nfin=2 $ precharge within the 1.25 ns low phase
N47 sense_lh_b  clk         vdd         vdd         pmos_lvt l=20n nfin=2 $ same as N46

* output latch, set through the strong pull-ups
N48 lock_high   sense_lh_b  vdd         vdd         pmos_lvt l=20n nfin=4 $ overpowers N53 by four to one
N49 lock_high_n sense_lh_a  vdd         vdd         pmos_lvt l=20n nfin=4 $ overpowers N51 by four to one
N50 lock_high_n lock_high   vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N51 lock_high_n lock_high   vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper
N52 lock_high   lock_high_n vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N53 lock_high   lock_high_n vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Lock-window slow comparator, vctrl against 0.3 vdd
* ---------------------------------------------------------------------------
* Same circuit as the comparator above, on its own ladder tap.

R15 vdd         pre_ll_t    {130k*rscale}
R16 pre_ll_a    vss         {100k*rscale}
R17 pre_ll_b    vss         {100k*rscale}
N54 pre_ll_a    vctrl       pre_ll_t    vdd         pmos_lvt l=40n nfin=2 $ matched pair, double length for offset and low kick
N55 pre_ll_b    ref_ll      pre_ll_t    vdd         pmos_lvt l=40n nfin=2 $ same as N54

N56 sense_ll_t  clkb        vdd         vdd         pmos_lvt l=20n nfin=4 $ tail, twice the input pair for a 50 ps decision at 1 mV
N57 sense_ll_x  pre_ll_a    sense_ll_t  vdd         pmos_lvt l=20n nfin=2 $ input pair, small to load the preamplifier lightly
N58 sense_ll_y  pre_ll_b    sense_ll_t  vdd         pmos_lvt l=20n nfin=2 $ same as N57
N59 sense_ll_a  sense_ll_b  sense_ll_x  vdd         pmos_lvt l=20n nfin=2 $ cross-coupled pair
N60 sense_ll_b  sense_ll_a  sense_ll_y  vdd         pmos_lvt l=20n nfin=2 $ same as N59
N61 sense_ll_a  sense_ll_b  vss         vss         nmos_lvt l=20n nfin=2 $ same as N59
N62 sense_ll_b  sense_ll_a  vss         vss         nmos_lvt l=20n nfin=2 $ same as N59
N63 sense_ll_a  clkb        vss         vss         nmos_lvt l=20n nfin=2 $ discharge within the 1.25 ns low phase
N64 sense_ll_b  clkb        vss         vss         nmos_lvt l=20n nfin=2 $ same as N63

* output latch, set through the strong pull-downs
N65 lock_low_n  sense_ll_b  vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N69 by four to one
N66 lock_low    sense_ll_a  vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N67 by four to one
N67 lock_low    lock_low_n  vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N68 lock_low    lock_low_n  vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper
N69 lock_low_n  lock_low    vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N70 lock_low_n  lock_low    vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

C3  clkb        vss         {0.15f*wire*cscale}
C4  ref_h       vss         {0.15f*wire*cscale}
C5  ref_l       vss         {0.15f*wire*cscale}
C6  pre_h_t     vss         {0.15f*wire*cscale}
C7  pre_h_a     vss         {0.15f*wire*cscale}
C8  pre_h_b     vss         {0.15f*wire*cscale}
C9  sense_h_t   vss         {0.15f*wire*cscale}
C10 sense_h_x   vss         {0.15f*wire*cscale}
C11 sense_h_y   vss         {0.15f*wire*cscale}
C12 sense_h_a   vss         {0.15f*wire*cscale}
C13 sense_h_b   vss         {0.15f*wire*cscale}
C14 high_n      vss         {0.15f*wire*cscale}
C15 pre_l_t     vss         {0.15f*wire*cscale}
C16 pre_l_a     vss         {0.15f*wire*cscale}
C17 pre_l_b     vss         {0.15f*wire*cscale}
C18 sense_l_t   vss         {0.15f*wire*cscale}
C19 sense_l_x   vss         {0.15f*wire*cscale}
C20 sense_l_y   vss         {0.15f*wire*cscale}
C21 sense_l_a   vss         {0.15f*wire*cscale}
C22 sense_l_b   vss         {0.15f*wire*cscale}
C23 low_n       vss         {0.15f*wire*cscale}

C29 ref_lh      vss         {0.15f*wire*cscale}
C30 ref_ll      vss         {0.15f*wire*cscale}
C31 pre_lh_t    vss         {0.15f*wire*cscale}
C32 pre_lh_a    vss         {0.15f*wire*cscale}
C33 pre_lh_b    vss         {0.15f*wire*cscale}
C34 sense_lh_t  vss         {0.15f*wire*cscale}
C35 sense_lh_x  vss         {0.15f*wire*cscale}
C36 sense_lh_y  vss         {0.15f*wire*cscale}
C37 sense_lh_a  vss         {0.15f*wire*cscale}
C38 sense_lh_b  vss         {0.15f*wire*cscale}
C39 lock_high_n vss         {0.15f*wire*cscale}
C40 pre_ll_t    vss         {0.15f*wire*cscale}
C41 pre_ll_a    vss         {0.15f*wire*cscale}
C42 pre_ll_b    vss         {0.15f*wire*cscale}
C43 sense_ll_t  vss         {0.15f*wire*cscale}
C44 sense_ll_x  vss         {0.15f*wire*cscale}
C45 sense_ll_y  vss         {0.15f*wire*cscale}
C46 sense_ll_a  vss         {0.15f*wire*cscale}
C47 sense_ll_b  vss         {0.15f*wire*cscale}
C48 lock_low_n  vss         {0.15f*wire*cscale}

.ends dll_window
