* ---------------------------------------------------------------------------
* kinphase.spice       the macro: DLL and four lanes
* ---------------------------------------------------------------------------

.include dll.spice
.include lane.spice

.subckt kinphase ck_p ck_n
+ b0 b1 ip0 ip1 en preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2
+ l0c0t0 l0c0t1 l0c0t2 l0c0t3 l0c0t4 l0c0t5 l0c0t6 l0c0f0 l0c0f1 l0c0f2 l0c0f3 l0c0f4 l0c0f5 l0c0f6
+ l0c1t0 l0c1t1 l0c1t2 l0c1t3 l0c1t4 l0c1t5 l0c1t6 l0c1f0 l0c1f1 l0c1f2 l0c1f3 l0c1f4 l0c1f5 l0c1f6
+ l0c2t0 l0c2t1 l0c2t2 l0c2t3 l0c2t4 l0c2t5 l0c2t6 l0c2f0 l0c2f1 l0c2f2 l0c2f3 l0c2f4 l0c2f5 l0c2f6
+ l0c3t0 l0c3t1 l0c3t2 l0c3t3 l0c3t4 l0c3t5 l0c3t6 l0c3f0 l0c3f1 l0c3f2 l0c3f3 l0c3f4 l0c3f5 l0c3f6
+ l0c0t7 l0c1t7 l0c2t7 l0c3t7 l0c0f7 l0c1f7 l0c2f7 l0c3f7
+ l0every l0rst_n l0out0 l0out1 l0out2 l0out3 l0dec02 l0dec13
+ l1c0t0 l1c0t1 l1c0t2 l1c0t3 l1c0t4 l1c0t5 l1c0t6 l1c0f0 l1c0f1 l1c0f2 l1c0f3 l1c0f4 l1c0f5 l1c0f6
+ l1c1t0 l1c1t1 l1c1t2 l1c1t3 l1c1t4 l1c1t5 l1c1t6 l1c1f0 l1c1f1 l1c1f2 l1c1f3 l1c1f4 l1c1f5 l1c1f6
+ l1c2t0 l1c2t1 l1c2t2 l1c2t3 l1c2t4 l1c2t5 l1c2t6 l1c2f0 l1c2f1 l1c2f2 l1c2f3 l1c2f4 l1c2f5 l1c2f6
+ l1c3t0 l1c3t1 l1c3t2 l1c3t3 l1c3t4 l1c3t5 l1c3t6 l1c3f0 l1c3f1 l1c3f2 l1c3f3 l1c3f4 l1c3f5 l1c3f6
+ l1c0t7 l1c1t7 l1c2t7 l1c3t7 l1c0f7 l1c1f7 l1c2f7 l1c3f7
+ l1every l1rst_n l1out0 l1out1 l1out2 l1out3 l1dec02 l1dec13
+ l2c0t0 l2c0t1 l2c0t2 l2c0t3 l2c0t4 l2c0t5 l2c0t6 l2c0f0 l2c0f1 l2c0f2 l2c0f3 l2c0f4 l2c0f5 l2c0f6
+ l2c1t0 l2c1t1 l2c1t2 l2c1t3 l2c1t4 l2c1t5 l2c1t6 l2c1f0 l2c1f1 l2c1f2 l2c1f3 l2c1f4 l2c1f5 l2c1f6
+ l2c2t0 l2c2t1 l2c2t2 l2c2t3 l2c2t4 l2c2t5 l2c2t6 l2c2f0 l2c2f1 l2c2f2 l2c2f3 l2c2f4 l2c2f5 l2c2f6
+ l2c3t0 l2c3t1 l2c3t2 l2c3t3 l2c3t4 l2c3t5 l2c3t6 l2c3f0 l2c3f1 l2c3f2 l2c3f3 l2c3f4 l2c3f5 l2c3f6
+ l2c0t7 l2c1t7 l2c2t7 l2c3t7 l2c0f7 l2c1f7 l2c2f7 l2c3f7
+ l2every l2rst_n l2out0 l2out1 l2out2 l2out3 l2dec02 l2dec13
+ l3c0t0 l3c0t1 l3c0t2 l3c0t3 l3c0t4 l3c0t5 l3c0t6 l3c0f0 l3c0f1 l3c0f2 l3c0f3 l3c0f4 l3c0f5 l3c0f6
+ l3c1t0 l3c1t1 l3c1t2 l3c1t3 l3c1t4 l3c1t5 l3c1t6 l3c1f0 l3c1f1 l3c1f2 l3c1f3 l3c1f4 l3c1f5 l3c1f6
+ l3c2t0 l3c2t1 l3c2t2 l3c2t3 l3c2t4 l3c2t5 l3c2t6 l3c2f0 l3c2f1 l3c2f2 l3c2f3 l3c2f4 l3c2f5 l3c2f6
+ l3c3t0 l3c3t1 l3c3t2 l3c3t3 l3c3t4 l3c3t5 l3c3t6 l3c3f0 l3c3f1 l3c3f2 l3c3f3 l3c3f4 l3c3f5 l3c3f6
+ l3c0t7 l3c1t7 l3c2t7 l3c3t7 l3c0f7 l3c1f7 l3c2f7 l3c3f7
+ l3every l3rst_n l3out0 l3out1 l3out2 l3out3 l3dec02 l3dec13
+ vdd vss

Xdll ck_p ck_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ b0 b1 ip0 ip1 en preset arm rst_n
+ q2 q6 early low high lock_low lock_high div0 div1 div2 vctrl vdd vss dll

Xlane0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ l0c0t0 l0c0t1 l0c0t2 l0c0t3 l0c0t4 l0c0t5 l0c0t6 l0c0f0 l0c0f1 l0c0f2 l0c0f3 l0c0f4 l0c0f5 l0c0f6
+ l0c1t0 l0c1t1 l0c1t2 l0c1t3 l0c1t4 l0c1t5 l0c1t6 l0c1f0 l0c1f1 l0c1f2 l0c1f3 l0c1f4 l0c1f5 l0c1f6
+ l0c2t0 l0c2t1 l0c2t2 l0c2t3 l0c2t4 l0c2t5 l0c2t6 l0c2f0 l0c2f1 l0c2f2 l0c2f3 l0c2f4 l0c2f5 l0c2f6
+ l0c3t0 l0c3t1 l0c3t2 l0c3t3 l0c3t4 l0c3t5 l0c3t6 l0c3f0 l0c3f1 l0c3f2 l0c3f3 l0c3f4 l0c3f5 l0c3f6
+ l0c0t7 l0c1t7 l0c2t7 l0c3t7 l0c0f7 l0c1f7 l0c2f7 l0c3f7
+ l0every l0rst_n l0out0 l0out1 l0out2 l0out3 l0dec02 l0dec13 vdd vss lane
Xlane1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ l1c0t0 l1c0t1 l1c0t2 l1c0t3 l1c0t4 l1c0t5 l1c0t6 l1c0f0 l1c0f1 l1c0f2 l1c0f3 l1c0f4 l1c0f5 l1c0f6
+ l1c1t0 l1c1t1 l1c1t2 l1c1t3 l1c1t4 l1c1t5 l1c1t6 l1c1f0 l1c1f1 l1c1f2 l1c1f3 l1c1f4 l1c1f5 l1c1f6
+ l1c2t0 l1c2t1 l1c2t2 l1c2t3 l1c2t4 l1c2t5 l1c2t6 l1c2f0 l1c2f1 l1c2f2 l1c2f3 l1c2f4 l1c2f5 l1c2f6
+ l1c3t0 l1c3t1 l1c3t2 l1c3t3 l1c3t4 l1c3t5 l1c3t6 l1c3f0 l1c3f1 l1c3f2 l1c3f3 l1c3f4 l1c3f5 l1c3f6
+ l1c0t7 l1c1t7 l1c2t7 l1c3t7 l1c0f7 l1c1f7 l1c2f7 l1c3f7
+ l1every l1rst_n l1out0 l1out1 l1out2 l1out3 l1dec02 l1dec13 vdd vss lane
Xlane2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ l2c0t0 l2c0t1 l2c0t2 l2c0t3 l2c0t4 l2c0t5 l2c0t6 l2c0f0 l2c0f1 l2c0f2 l2c0f3 l2c0f4 l2c0f5 l2c0f6
+ l2c1t0 l2c1t1 l2c1t2 l2c1t3 l2c1t4 l2c1t5 l2c1t6 l2c1f0 l2c1f1 l2c1f2 l2c1f3 l2c1f4 l2c1f5 l2c1f6
+ l2c2t0 l2c2t1 l2c2t2 l2c2t3 l2c2t4 l2c2t5 l2c2t6 l2c2f0 l2c2f1 l2c2f2 l2c2f3 l2c2f4 l2c2f5 l2c2f6
+ l2c3t0 l2c3t1 l2c3t2 l2c3t3 l2c3t4 l2c3t5 l2c3t6 l2c3f0 l2c3f1 l2c3f2 l2c3f3 l2c3f4 l2c3f5 l2c3f6
+ l2c0t7 l2c1t7 l2c2t7 l2c3t7 l2c0f7 l2c1f7 l2c2f7 l2c3f7
+ l2every l2rst_n l2out0 l2out1 l2out2 l2out3 l2dec02 l2dec13 vdd vss lane
Xlane3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ l3c0t0 l3c0t1 l3c0t2 l3c0t3 l3c0t4 l3c0t5 l3c0t6 l3c0f0 l3c0f1 l3c0f2 l3c0f3 l3c0f4 l3c0f5 l3c0f6
+ l3c1t0 l3c1t1 l3c1t2 l3c1t3 l3c1t4 l3c1t5 l3c1t6 l3c1f0 l3c1f1 l3c1f2 l3c1f3 l3c1f4 l3c1f5 l3c1f6
+ l3c2t0 l3c2t1 l3c2t2 l3c2t3 l3c2t4 l3c2t5 l3c2t6 l3c2f0 l3c2f1 l3c2f2 l3c2f3 l3c2f4 l3c2f5 l3c2f6
+ l3c3t0 l3c3t1 l3c3t2 l3c3t3 l3c3t4 l3c3t5 l3c3t6 l3c3f0 l3c3f1 l3c3f2 l3c3f3 l3c3f4 l3c3f5 l3c3f6
+ l3c0t7 l3c1t7 l3c2t7 l3c3t7 l3c0f7 l3c1f7 l3c2f7 l3c3f7
+ l3every l3rst_n l3out0 l3out1 l3out2 l3out3 l3dec02 l3dec13 vdd vss lane

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* Trunk: 24 fF a tap plus 0.15 fF for each lane it reaches.

Ctrunk0 tap0 vss {24.6f*wire*cscale}
Ctrunk1 tap1 vss {24.6f*wire*cscale}
Ctrunk2 tap2 vss {24.6f*wire*cscale}
Ctrunk3 tap3 vss {24.6f*wire*cscale}
Ctrunk4 tap4 vss {24.6f*wire*cscale}
Ctrunk5 tap5 vss {24.6f*wire*cscale}
Ctrunk6 tap6 vss {24.6f*wire*cscale}
Ctrunk7 tap7 vss {24.6f*wire*cscale}
.ends kinphase
