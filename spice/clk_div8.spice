* ---------------------------------------------------------------------------
* clk_div8.spice       synchronous divide-by-eight with frame count
* ---------------------------------------------------------------------------

.subckt clk_div8 clk rst_n q0 q1 q2 vdd vss

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------

N1  clkb clk   vss  vss nmos_lvt l=20n nfin=3 $ drives six clocked gates with a short overlap
N2  clkb clk   vdd  vdd pmos_lvt l=20n nfin=3 $ matches N1 so rise and fall overlaps are equal

* ---------------------------------------------------------------------------
* Masters, transparent while clk is low
* ---------------------------------------------------------------------------
* The flops are dynamic C2MOS. A master floats through the high phase and a
* slave through the low phase, which holds only because the clock never
* stops in use. Each master is a clocked gate that forms the next count,
* and a slave only passes that settled value to the outputs.

* bit 0 toggles
N3  m0_p q0    vdd  vdd pmos_lvt l=20n nfin=2 $ one slave input, settles well inside the 125 ps low phase
N4  m0   clk   m0_p vdd pmos_lvt l=20n nfin=2 $ same as N3
N5  m0   clkb  m0_n vss nmos_lvt l=20n nfin=2 $ same as N3
N6  m0_n q0    vss  vss nmos_lvt l=20n nfin=2 $ same as N3

* bit 1 is q1 xor q0
N7  m1_x q1    vdd  vdd pmos_lvt l=20n nfin=2 $ three in series, settles well inside the low phase
N8  m1_x q0    vdd  vdd pmos_lvt l=20n nfin=2 $ same as N7
N9  m1_p s1    m1_x vdd pmos_lvt l=20n nfin=2 $ same as N7
N10 m1_p s0    m1_x vdd pmos_lvt l=20n nfin=2 $ same as N7
N11 m1   clk   m1_p vdd pmos_lvt l=20n nfin=2 $ same as N7
N12 m1   clkb  m1_n vss nmos_lvt l=20n nfin=2 $ same as N7
N13 m1_n q1    m1_a vss nmos_lvt l=20n nfin=2 $ same as N7
N14 m1_a q0    vss  vss nmos_lvt l=20n nfin=2 $ same as N7
N15 m1_n s1    m1_b vss nmos_lvt l=20n nfin=2 $ same as N7
N16 m1_b s0    vss  vss nmos_lvt l=20n nfin=2 $ same as N7

* bit 2 is q2 xor (q1 and q0)
N17 m2_x q2    vdd  vdd pmos_lvt l=20n nfin=3 $ four in series, one fin more than bit 1
N18 m2_x q1    vdd  vdd pmos_lvt l=20n nfin=3 $ same as N17
N19 m2_x q0    vdd  vdd pmos_lvt l=20n nfin=3 $ same as N17
N20 m2_p s2    m2_x vdd pmos_lvt l=20n nfin=3 $ same as N17
N21 m2_y s1    m2_x vdd pmos_lvt l=20n nfin=3 $ same as N17
N22 m2_p s0    m2_y vdd pmos_lvt l=20n nfin=3 $ same as N17
N23 m2   clk   m2_p vdd pmos_lvt l=20n nfin=3 $ same as N17
N24 m2   clkb  m2_n vss nmos_lvt l=20n nfin=3 $ same as N17
N25 m2_n q2    m2_a vss nmos_lvt l=20n nfin=3 $ same as N17
N26 m2_a q1    m2_b vss nmos_lvt l=20n nfin=3 $ same as N17
N27 m2_b q0    vss  vss nmos_lvt l=20n nfin=3 $ same as N17
N28 m2_n s2    m2_c vss nmos_lvt l=20n nfin=3 $ same as N17
N29 m2_c s1    vss  vss nmos_lvt l=20n nfin=3 $ same as N17
N30 m2_c s0    vss  vss nmos_lvt l=20n nfin=3 $ same as N17

* ---------------------------------------------------------------------------
* Slaves, transparent while clk is high
* ---------------------------------------------------------------------------
* s_k is the complement of bit k

N31 s0_p m0    vdd  vdd pmos_lvt l=20n nfin=3 $ drives the output inverter and four master gates within the 62 ps clk-to-q
N32 s0   clkb  s0_p vdd pmos_lvt l=20n nfin=3 $ same as N31
N33 s0   clk   s0_n vss nmos_lvt l=20n nfin=3 $ same as N31
N34 s0_n m0    s0_r vss nmos_lvt l=20n nfin=3 $ same as N31
N35 s0_r rst_n vss  vss nmos_lvt l=20n nfin=4 $ third in the stack, wider to keep clk-to-q

N36 s1_p m1    vdd  vdd pmos_lvt l=20n nfin=3 $ same as N31
N37 s1   clkb  s1_p vdd pmos_lvt l=20n nfin=3 $ same as N31
N38 s1   clk   s1_n vss nmos_lvt l=20n nfin=3 $ same as N31
N39 s1_n m1    vss  vss nmos_lvt l=20n nfin=3 $ same as N31

N40 s2_p m2    vdd  vdd pmos_lvt l=20n nfin=3 $ same as N31
N41 s2   clkb  s2_p vdd pmos_lvt l=20n nfin=3 $ same as N31
N42 s2   clk   s2_n vss nmos_lvt l=20n nfin=3 $ same as N31
N43 s2_n m2    vss  vss nmos_lvt l=20n nfin=3 $ same as N31

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* rst_n low pulls every slave node high and the count reads 0 with or
* without a clock. Bit 0 is the only slave that would fight it, because its
* master asks for a 1 in reset, and N35 cuts its pull-down. Masters 1 and 2
* ask for 0 in reset and need no cut. A release in the high phase lets q0
* rise at once through its open slave, at least half a period before the
* next edge, which moves the count early but leaves no runt pulse.

N44 s0   rst_n vdd  vdd pmos_lvt l=20n nfin=2 $ holds s0 against leakage only
N45 s1   rst_n vdd  vdd pmos_lvt l=20n nfin=3 $ wins the one-phase fight from an arbitrary count
N46 s2   rst_n vdd  vdd pmos_lvt l=20n nfin=3 $ same as N45

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

N47 q0   s0    vss  vss nmos_lvt l=20n nfin=4 $ drives 2 to 5 fF of logic and wire
N48 q0   s0    vdd  vdd pmos_lvt l=20n nfin=4 $ same as N47
N49 q1   s1    vss  vss nmos_lvt l=20n nfin=4 $ same as N47
N50 q1   s1    vdd  vdd pmos_lvt l=20n nfin=4 $ same as N47
N51 q2   s2    vss  vss nmos_lvt l=20n nfin=4 $ same as N47, plus the window clock in the DLL
N52 q2   s2    vdd  vdd pmos_lvt l=20n nfin=4 $ same as N51

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

C1  clkb vss {0.15f*wire*cscale}
C2  m0   vss {0.15f*wire*cscale}
C3  m1   vss {0.15f*wire*cscale}
C4  m2   vss {0.15f*wire*cscale}
C5  s0   vss {0.15f*wire*cscale}
C6  s1   vss {0.15f*wire*cscale}
C7  s2   vss {0.15f*wire*cscale}
C8  m0_p vss {0.15f*wire*cscale}
C9  m0_n vss {0.15f*wire*cscale}
C10 m1_x vss {0.15f*wire*cscale}
C11 m1_p vss {0.15f*wire*cscale}
C12 m1_n vss {0.15f*wire*cscale}
C13 m1_a vss {0.15f*wire*cscale}
C14 m1_b vss {0.15f*wire*cscale}
C15 m2_x vss {0.15f*wire*cscale}
C16 m2_y vss {0.15f*wire*cscale}
C17 m2_p vss {0.15f*wire*cscale}
C18 m2_n vss {0.15f*wire*cscale}
C19 m2_a vss {0.15f*wire*cscale}
C20 m2_b vss {0.15f*wire*cscale}
C21 m2_c vss {0.15f*wire*cscale}
C22 s0_p vss {0.15f*wire*cscale}
C23 s0_n vss {0.15f*wire*cscale}
C24 s0_r vss {0.15f*wire*cscale}
C25 s1_p vss {0.15f*wire*cscale}
C26 s1_n vss {0.15f*wire*cscale}
C27 s2_p vss {0.15f*wire*cscale}
C28 s2_n vss {0.15f*wire*cscale}

.ends clk_div8
