* ---------------------------------------------------------------------------
* dll_sampler.spice    tap 2, tap 6 and early flops
* ---------------------------------------------------------------------------

.subckt dll_sampler tap2 tap6 line_out in_p in_n q2 q6 early vdd vss

* ---------------------------------------------------------------------------
* Sampling clock and reference
* ---------------------------------------------------------------------------
* The replica carries a trunk tap's wire and four lanes' selector inputs and
* gives the tap flops the same buffer delay as their data.

Xreplica in_p sample_clock vdd vss dll_tapbuf
C1  sample_clock vss  {24.6f*wire*cscale}

* selector tap branches, four lanes of eight, all idle
* The switches' far ends go to vss in place of 32 selector outputs, which
* move at other taps' times and reach the tap only through two off devices.
N46 load_up sample_clock vdd     vdd pmos_lvt l=20n nfin=4 m=32 $ selector tap device
N47 vss     vdd          load_up vdd pmos_lvt l=20n nfin=4 m=32 $ selector switch, held off
N48 vss     vss          load_dn vss nmos_lvt l=20n nfin=4 m=32 $ selector switch, held off
N49 load_dn sample_clock vss     vss nmos_lvt l=20n nfin=4 m=32 $ selector tap device

R1  vdd          vref {200k*rscale}
R2  vref         vss  {200k*rscale}
C2  vref         vss  {20f*cscale}

* ---------------------------------------------------------------------------
* Tap 2 flop
* ---------------------------------------------------------------------------
* Each flop is a sense amplifier against vdd/2 followed by a ratioed set
* latch. The amplifier samples about 10 ps (tt) to 16 ps (ss) after its
* clock crosses mid-supply, which comes out of the hold side of the
* quarter-period margin.

N1  tap2_t  sample_clock vss     vss nmos_lvt l=20n nfin=4 $ tail, twice the input pair for fast regeneration
N2  tap2_x  tap2         tap2_t  vss nmos_lvt l=20n nfin=2 $ data input, 0.1 fF on the tap
N3  tap2_y  vref         tap2_t  vss nmos_lvt l=20n nfin=2 $ matches N2
N4  tap2_a  tap2_b       tap2_x  vss nmos_lvt l=20n nfin=2 $ cross-coupled pair
N5  tap2_b  tap2_a       tap2_y  vss nmos_lvt l=20n nfin=2 $ same as N4
N6  tap2_a  tap2_b       vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N7  tap2_b  tap2_a       vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N8  tap2_a  sample_clock vdd     vdd pmos_lvt l=20n nfin=2 $ precharge within a 125 ps low phase
N9  tap2_b  sample_clock vdd     vdd pmos_lvt l=20n nfin=2 $ same as N8
N10 q2      tap2_a       vdd     vdd pmos_lvt l=20n nfin=4 $ overpowers N15 by four to one
N11 q2_n    tap2_b       vdd     vdd pmos_lvt l=20n nfin=4 $ overpowers N13 by four to one
N12 q2_n    q2           vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N13 q2_n    q2           vss     vss nmos_lvt l=20n nfin=1 $ weak keeper
N14 q2      q2_n         vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N15 q2      q2_n         vss     vss nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Tap 6 flop
* ---------------------------------------------------------------------------

N16 tap6_t  sample_clock vss     vss nmos_lvt l=20n nfin=4 $ same as N1
N17 tap6_x  tap6         tap6_t  vss nmos_lvt l=20n nfin=2 $ same as N2
N18 tap6_y  vref         tap6_t  vss nmos_lvt l=20n nfin=2 $ same as N3
N19 tap6_a  tap6_b       tap6_x  vss nmos_lvt l=20n nfin=2 $ same as N4
N20 tap6_b  tap6_a       tap6_y  vss nmos_lvt l=20n nfin=2 $ same as N4
N21 tap6_a  tap6_b       vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N22 tap6_b  tap6_a       vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N23 tap6_a  sample_clock vdd     vdd pmos_lvt l=20n nfin=2 $ same as N8
N24 tap6_b  sample_clock vdd     vdd pmos_lvt l=20n nfin=2 $ same as N8
N25 q6      tap6_a       vdd     vdd pmos_lvt l=20n nfin=4 $ same as N10
N26 q6_n    tap6_b       vdd     vdd pmos_lvt l=20n nfin=4 $ same as N11
N27 q6_n    q6           vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N28 q6_n    q6           vss     vss nmos_lvt l=20n nfin=1 $ weak keeper
N29 q6      q6_n         vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N30 q6      q6_n         vss     vss nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Early flop, line_out on the rising edge of in_n
* ---------------------------------------------------------------------------
* line_out is compared with in_n itself rather than with vdd/2. Against a
* fixed reference a line_out edge 10 ps late still reads as early, because
* the amplifier integrates for some 10 ps after its tail opens. Two rising
* edges compared with each other give the sign of their time difference
* whenever the integration happens.

N31 early_t in_n         vss     vss nmos_lvt l=20n nfin=4 $ same as N1
N32 early_x line_out     early_t vss nmos_lvt l=20n nfin=2 $ same as N2
N33 early_y in_n         early_t vss nmos_lvt l=20n nfin=2 $ matches N32
N34 early_a early_b      early_x vss nmos_lvt l=20n nfin=2 $ same as N4
N35 early_b early_a      early_y vss nmos_lvt l=20n nfin=2 $ same as N4
N36 early_a early_b      vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N37 early_b early_a      vdd     vdd pmos_lvt l=20n nfin=2 $ same as N4
N38 early_a in_n         vdd     vdd pmos_lvt l=20n nfin=2 $ same as N8
N39 early_b in_n         vdd     vdd pmos_lvt l=20n nfin=2 $ same as N8
N40 early   early_a      vdd     vdd pmos_lvt l=20n nfin=4 $ same as N10
N41 early_n early_b      vdd     vdd pmos_lvt l=20n nfin=4 $ same as N11
N42 early_n early        vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N43 early_n early        vss     vss nmos_lvt l=20n nfin=1 $ weak keeper
N44 early   early_n      vdd     vdd pmos_lvt l=20n nfin=1 $ weak keeper
N45 early   early_n      vss     vss nmos_lvt l=20n nfin=1 $ weak keeper

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

C3  load_up      vss  {0.15f*wire*cscale} m=32
C4  vref         vss  {0.15f*wire*cscale}
C5  tap2_t       vss  {0.15f*wire*cscale}
C6  tap2_x       vss  {0.15f*wire*cscale}
C7  tap2_y       vss  {0.15f*wire*cscale}
C8  tap2_a       vss  {0.15f*wire*cscale}
C9  tap2_b       vss  {0.15f*wire*cscale}
C10 q2_n         vss  {0.15f*wire*cscale}
C11 tap6_t       vss  {0.15f*wire*cscale}
C12 tap6_x       vss  {0.15f*wire*cscale}
C13 tap6_y       vss  {0.15f*wire*cscale}
C14 tap6_a       vss  {0.15f*wire*cscale}
C15 tap6_b       vss  {0.15f*wire*cscale}
C16 q6_n         vss  {0.15f*wire*cscale}
C17 early_t      vss  {0.15f*wire*cscale}
C18 early_x      vss  {0.15f*wire*cscale}
C19 early_y      vss  {0.15f*wire*cscale}
C20 early_a      vss  {0.15f*wire*cscale}
C21 early_b      vss  {0.15f*wire*cscale}
C22 early_n      vss  {0.15f*wire*cscale}
C23 load_dn      vss  {0.15f*wire*cscale} m=32

.ends dll_sampler
