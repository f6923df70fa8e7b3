* ---------------------------------------------------------------------------
* lane_duty.spice      duty comparator of one output pair
* ---------------------------------------------------------------------------

.subckt lane_duty a b clk dec vdd vss

* ---------------------------------------------------------------------------
* Filters
* ---------------------------------------------------------------------------
* Two poles, because one pole slow enough for 3 mV of ripple at 2.5 GHz
* could not follow a trim step within half a trim period at 4.0 GHz. The
* input pair's gate adds roughly 30 fF to C2 and C4.

R1  a           a_mid       {70k*rscale} $ 5 uA from the output, about 0.1 fF of load over an edge
C1  a_mid       vss         {40f*cscale} $ first pole, 2.8 ns
R2  a_mid       a_filt      {70k*rscale} $ same as R1
C2  a_filt      vss         {20f*cscale} $ second pole with the input pair's gate, settles a trim step in 30 ns

R3  b           b_mid       {70k*rscale} $ same as R1
C3  b_mid       vss         {40f*cscale} $ same as C1
R4  b_mid       b_filt      {70k*rscale} $ same as R1
C4  b_filt      vss         {20f*cscale} $ same as C2

* clock inverter
N1  clkb        clk         vss         vss         nmos_lvt l=20n nfin=2 $ drives the sense tail and the two resets
N2  clkb        clk         vdd         vdd         pmos_lvt l=20n nfin=3 $ same as N1, a fin more for the pmos

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* The input pair sets most of the offset, and the ideal load resistors add
* none. Its gain of 6.5 (5.8 at ss) divides the sense amplifier's offset,
* and the preamplifier keeps the sense amplifier's kick off the filters.
* The pair runs in weak inversion, so its source sits only 70 mV above the
* inputs at ss, and the loads hold the drains at 0.22 to 0.27 V to keep it
* saturated.

R5  vdd         pre_t       {24k*rscale} $ tail, 9.3 uA at tt
R6  pre_a       vss         {48k*rscale} $ load, 0.22 V drop at tt, leaves 0.13 V across the pair at ss
R7  pre_b       vss         {48k*rscale} $ same as R6
N3  pre_a       a_filt      pre_t       vdd         pmos_lvt l=20n nfin=8 nf=48 $ 384 fins, 1.1 mV sigma for the pair
N4  pre_b       b_filt      pre_t       vdd         pmos_lvt l=20n nfin=8 nf=48 $ same as N3

* ---------------------------------------------------------------------------
* Sense amplifier
* ---------------------------------------------------------------------------
* pmos, as the preamplifier's outputs sit near 0.3 V

N5  sense_t     clkb        vdd         vdd         pmos_lvt l=20n nfin=16 $ tail, half the input pair
N6  sense_x     pre_a       sense_t     vdd         pmos_lvt l=20n nfin=32 $ input pair, 3.8 mV sigma, 0.5 mV at the input
N7  sense_y     pre_b       sense_t     vdd         pmos_lvt l=20n nfin=32 $ same as N6
N8  sense_a     sense_b     sense_x     vdd         pmos_lvt l=20n nfin=8 $ cross-coupled pair, 0.2 mV sigma at the input
N9  sense_b     sense_a     sense_y     vdd         pmos_lvt l=20n nfin=8 $ same as N8
N10 sense_a     sense_b     vss         vss         nmos_lvt l=20n nfin=8 $ cross-coupled pair, 0.3 mV sigma at the input
N11 sense_b     sense_a     vss         vss         nmos_lvt l=20n nfin=8 $ same as N10
N12 sense_a     clkb        vss         vss         nmos_lvt l=20n nfin=4 $ discharge within the 1 ns low phase at 4.0 GHz
N13 sense_b     clkb        vss         vss         nmos_lvt l=20n nfin=4 $ same as N12

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* dec is set when a is the higher, through the strong pull-downs

N14 dec_n       sense_a     vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N16 by four to one
N15 dec         sense_b     vss         vss         nmos_lvt l=20n nfin=4 $ overpowers N18 by four to one
N16 dec_n       dec         vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N17 dec_n       dec         vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper
N18 dec         dec_n       vdd         vdd         pmos_lvt l=20n nfin=1 $ weak keeper
N19 dec         dec_n       vss         vss         nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

C5  a_mid       vss         {0.15f*wire*cscale}
C6  a_filt      vss         {0.15f*wire*cscale}
C7  b_mid       vss         {0.15f*wire*cscale}
C8  b_filt      vss         {0.15f*wire*cscale}
C9  clkb        vss         {0.15f*wire*cscale}
C10 pre_t       vss         {0.15f*wire*cscale}
C11 pre_a       vss         {0.15f*wire*cscale}
C12 pre_b       vss         {0.15f*wire*cscale}
C13 sense_t     vss         {0.15f*wire*cscale}
C14 sense_x     vss         {0.15f*wire*cscale}
C15 sense_y     vss         {0.15f*wire*cscale}
C16 sense_a     vss         {0.15f*wire*cscale}
C17 sense_b     vss         {0.15f*wire*cscale}
C18 dec_n       vss         {0.15f*wire*cscale}

.ends lane_duty
