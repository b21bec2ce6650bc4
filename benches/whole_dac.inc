* ============================================================================
* whole_dac.inc   DAC, control logic and output loads
* ============================================================================
.include $ROOT/spice/ratiosteer.spice
.include $ROOT/build/ctrl/ratiosteer_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdac vdda vddd vss clk rst_n din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+    dly_on range vctrl iref outp outn ratiosteer

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
Rloadp outp vss {load_ohm}
Cloadp outp vss {load_farad}
Rloadn outn vss {load_ohm}
Cloadn outn vss {load_farad}

* ----------------------------------------------------------------------------
* Convergence aid
* ----------------------------------------------------------------------------
* The ten master latches hold while the clock is low at time zero. A nodeset
* picks their state, so the DC point converges without a transient op. The
* slice is simulated as its flat extracted netlist, where Magic names the
* latch nodes xffK_m and xffK_mb.
.nodeset
+ v(xdac.xslice.xff0_m)=0 v(xdac.xslice.xff0_mb)={vdd}
+ v(xdac.xslice.xff1_m)=0 v(xdac.xslice.xff1_mb)={vdd}
+ v(xdac.xslice.xff2_m)=0 v(xdac.xslice.xff2_mb)={vdd}
+ v(xdac.xslice.xff3_m)=0 v(xdac.xslice.xff3_mb)={vdd}
+ v(xdac.xslice.xff4_m)=0 v(xdac.xslice.xff4_mb)={vdd}
+ v(xdac.xslice.xff5_m)=0 v(xdac.xslice.xff5_mb)={vdd}
+ v(xdac.xff6.m)=0        v(xdac.xff6.mb)={vdd}
+ v(xdac.xff7.m)=0        v(xdac.xff7.mb)={vdd}
+ v(xdac.xff8.m)=0        v(xdac.xff8.mb)={vdd}
+ v(xdac.xff9.m)=0        v(xdac.xff9.mb)={vdd}


* Every whole-DAC bench starts in reset with code 0 and the clock low, so
* each slave holds q low. At -40 C the DC point finds that state only when
* each stage of both phases and each driver's replica is set to it as well.
.nodeset
+ v(xdac.xslice.q0)=0         v(xdac.xslice.qb0)={vdd}     v(xdac.xslice.an0)={vdd} v(xdac.xslice.ln0)=0
+ v(xdac.xslice.ap0)=0        v(xdac.xslice.lp0)={vdd}     v(xdac.xslice.gn0)=0     v(xdac.xslice.gp0)={vdd}
+ v(xdac.xslice.xdn0_a)={vdd} v(xdac.xslice.xdn0_fb)={vdd} v(xdac.xslice.xdp0_a)=0  v(xdac.xslice.xdp0_fb)=0
+ v(xdac.xslice.q1)=0         v(xdac.xslice.qb1)={vdd}     v(xdac.xslice.an1)={vdd} v(xdac.xslice.ln1)=0
+ v(xdac.xslice.ap1)=0        v(xdac.xslice.lp1)={vdd}     v(xdac.xslice.gn1)=0     v(xdac.xslice.gp1)={vdd}
+ v(xdac.xslice.xdn1_a)={vdd} v(xdac.xslice.xdn1_fb)={vdd} v(xdac.xslice.xdp1_a)=0  v(xdac.xslice.xdp1_fb)=0
+ v(xdac.xslice.q2)=0         v(xdac.xslice.qb2)={vdd}     v(xdac.xslice.an2)={vdd} v(xdac.xslice.ln2)=0
+ v(xdac.xslice.ap2)=0        v(xdac.xslice.lp2)={vdd}     v(xdac.xslice.gn2)=0     v(xdac.xslice.gp2)={vdd}
+ v(xdac.xslice.xdn2_a)={vdd} v(xdac.xslice.xdn2_fb)={vdd} v(xdac.xslice.xdp2_a)=0  v(xdac.xslice.xdp2_fb)=0
+ v(xdac.xslice.q3)=0         v(xdac.xslice.qb3)={vdd}     v(xdac.xslice.an3)={vdd} v(xdac.xslice.ln3)=0
+ v(xdac.xslice.ap3)=0        v(xdac.xslice.lp3)={vdd}     v(xdac.xslice.gn3)=0     v(xdac.xslice.gp3)={vdd}
+ v(xdac.xslice.xdn3_a)={vdd} v(xdac.xslice.xdn3_fb)={vdd} v(xdac.xslice.xdp3_a)=0  v(xdac.xslice.xdp3_fb)=0
+ v(xdac.xslice.q4)=0         v(xdac.xslice.qb4)={vdd}     v(xdac.xslice.an4)={vdd} v(xdac.xslice.ln4)=0
+ v(xdac.xslice.ap4)=0        v(xdac.xslice.lp4)={vdd}     v(xdac.xslice.gn4)=0     v(xdac.xslice.gp4)={vdd}
+ v(xdac.xslice.xdn4_a)={vdd} v(xdac.xslice.xdn4_fb)={vdd} v(xdac.xslice.xdp4_a)=0  v(xdac.xslice.xdp4_fb)=0
+ v(xdac.xslice.q5)=0         v(xdac.xslice.qb5)={vdd}     v(xdac.xslice.an5)={vdd} v(xdac.xslice.ln5)=0
+ v(xdac.xslice.ap5)=0        v(xdac.xslice.lp5)={vdd}     v(xdac.xslice.gn5)=0     v(xdac.xslice.gp5)={vdd}
+ v(xdac.xslice.xdn5_a)={vdd} v(xdac.xslice.xdn5_fb)={vdd} v(xdac.xslice.xdp5_a)=0  v(xdac.xslice.xdp5_fb)=0
+ v(xdac.q6)=0                v(xdac.qb6)={vdd}            v(xdac.an6)={vdd}        v(xdac.ln6)=0
+ v(xdac.ap6)=0               v(xdac.lp6)={vdd}
+ v(xdac.xdn6_0.a)={vdd}      v(xdac.xdn6_0.fb)={vdd}      v(xdac.xdp6_0.a)=0       v(xdac.xdp6_0.fb)=0
+ v(xdac.xdn6_1.a)={vdd}      v(xdac.xdn6_1.fb)={vdd}      v(xdac.xdp6_1.a)=0       v(xdac.xdp6_1.fb)=0
+ v(xdac.xdn6_2.a)={vdd}      v(xdac.xdn6_2.fb)={vdd}      v(xdac.xdp6_2.a)=0       v(xdac.xdp6_2.fb)=0
+ v(xdac.xdn6_3.a)={vdd}      v(xdac.xdn6_3.fb)={vdd}      v(xdac.xdp6_3.a)=0       v(xdac.xdp6_3.fb)=0
+ v(xdac.xdn6_4.a)={vdd}      v(xdac.xdn6_4.fb)={vdd}      v(xdac.xdp6_4.a)=0       v(xdac.xdp6_4.fb)=0
+ v(xdac.xdn6_5.a)={vdd}      v(xdac.xdn6_5.fb)={vdd}      v(xdac.xdp6_5.a)=0       v(xdac.xdp6_5.fb)=0
+ v(xdac.xdn6_6.a)={vdd}      v(xdac.xdn6_6.fb)={vdd}      v(xdac.xdp6_6.a)=0       v(xdac.xdp6_6.fb)=0
+ v(xdac.xdn6_7.a)={vdd}      v(xdac.xdn6_7.fb)={vdd}      v(xdac.xdp6_7.a)=0       v(xdac.xdp6_7.fb)=0
+ v(xdac.q7)=0                v(xdac.qb7)={vdd}            v(xdac.an7)={vdd}        v(xdac.ln7)=0
+ v(xdac.ap7)=0               v(xdac.lp7)={vdd}
+ v(xdac.xdn7_0.a)={vdd}      v(xdac.xdn7_0.fb)={vdd}      v(xdac.xdp7_0.a)=0       v(xdac.xdp7_0.fb)=0
+ v(xdac.xdn7_1.a)={vdd}      v(xdac.xdn7_1.fb)={vdd}      v(xdac.xdp7_1.a)=0       v(xdac.xdp7_1.fb)=0
+ v(xdac.xdn7_2.a)={vdd}      v(xdac.xdn7_2.fb)={vdd}      v(xdac.xdp7_2.a)=0       v(xdac.xdp7_2.fb)=0
+ v(xdac.xdn7_3.a)={vdd}      v(xdac.xdn7_3.fb)={vdd}      v(xdac.xdp7_3.a)=0       v(xdac.xdp7_3.fb)=0
+ v(xdac.xdn7_4.a)={vdd}      v(xdac.xdn7_4.fb)={vdd}      v(xdac.xdp7_4.a)=0       v(xdac.xdp7_4.fb)=0
+ v(xdac.xdn7_5.a)={vdd}      v(xdac.xdn7_5.fb)={vdd}      v(xdac.xdp7_5.a)=0       v(xdac.xdp7_5.fb)=0
+ v(xdac.xdn7_6.a)={vdd}      v(xdac.xdn7_6.fb)={vdd}      v(xdac.xdp7_6.a)=0       v(xdac.xdp7_6.fb)=0
+ v(xdac.xdn7_7.a)={vdd}      v(xdac.xdn7_7.fb)={vdd}      v(xdac.xdp7_7.a)=0       v(xdac.xdp7_7.fb)=0
+ v(xdac.q8)=0                v(xdac.qb8)={vdd}            v(xdac.an8)={vdd}        v(xdac.ln8)=0
+ v(xdac.ap8)=0               v(xdac.lp8)={vdd}
+ v(xdac.xdn8_0.a)={vdd}      v(xdac.xdn8_0.fb)={vdd}      v(xdac.xdp8_0.a)=0       v(xdac.xdp8_0.fb)=0
+ v(xdac.xdn8_1.a)={vdd}      v(xdac.xdn8_1.fb)={vdd}      v(xdac.xdp8_1.a)=0       v(xdac.xdp8_1.fb)=0
+ v(xdac.xdn8_2.a)={vdd}      v(xdac.xdn8_2.fb)={vdd}      v(xdac.xdp8_2.a)=0       v(xdac.xdp8_2.fb)=0
+ v(xdac.xdn8_3.a)={vdd}      v(xdac.xdn8_3.fb)={vdd}      v(xdac.xdp8_3.a)=0       v(xdac.xdp8_3.fb)=0
+ v(xdac.xdn8_4.a)={vdd}      v(xdac.xdn8_4.fb)={vdd}      v(xdac.xdp8_4.a)=0       v(xdac.xdp8_4.fb)=0
+ v(xdac.xdn8_5.a)={vdd}      v(xdac.xdn8_5.fb)={vdd}      v(xdac.xdp8_5.a)=0       v(xdac.xdp8_5.fb)=0
+ v(xdac.xdn8_6.a)={vdd}      v(xdac.xdn8_6.fb)={vdd}      v(xdac.xdp8_6.a)=0       v(xdac.xdp8_6.fb)=0
+ v(xdac.xdn8_7.a)={vdd}      v(xdac.xdn8_7.fb)={vdd}      v(xdac.xdp8_7.a)=0       v(xdac.xdp8_7.fb)=0
+ v(xdac.q9)=0                v(xdac.qb9)={vdd}            v(xdac.an9)={vdd}        v(xdac.ln9)=0
+ v(xdac.ap9)=0               v(xdac.lp9)={vdd}
+ v(xdac.xdn9_0.a)={vdd}      v(xdac.xdn9_0.fb)={vdd}      v(xdac.xdp9_0.a)=0       v(xdac.xdp9_0.fb)=0
+ v(xdac.xdn9_1.a)={vdd}      v(xdac.xdn9_1.fb)={vdd}      v(xdac.xdp9_1.a)=0       v(xdac.xdp9_1.fb)=0
+ v(xdac.xdn9_2.a)={vdd}      v(xdac.xdn9_2.fb)={vdd}      v(xdac.xdp9_2.a)=0       v(xdac.xdp9_2.fb)=0
+ v(xdac.xdn9_3.a)={vdd}      v(xdac.xdn9_3.fb)={vdd}      v(xdac.xdp9_3.a)=0       v(xdac.xdp9_3.fb)=0
+ v(xdac.xdn9_4.a)={vdd}      v(xdac.xdn9_4.fb)={vdd}      v(xdac.xdp9_4.a)=0       v(xdac.xdp9_4.fb)=0
+ v(xdac.xdn9_5.a)={vdd}      v(xdac.xdn9_5.fb)={vdd}      v(xdac.xdp9_5.a)=0       v(xdac.xdp9_5.fb)=0
+ v(xdac.xdn9_6.a)={vdd}      v(xdac.xdn9_6.fb)={vdd}      v(xdac.xdp9_6.a)=0       v(xdac.xdp9_6.fb)=0
+ v(xdac.xdn9_7.a)={vdd}      v(xdac.xdn9_7.fb)={vdd}      v(xdac.xdp9_7.a)=0       v(xdac.xdp9_7.fb)=0

* The delay resistors' nodes follow their inputs, which sit low in reset.
.nodeset
+ v(xdac.xslice.mn0)=0   v(xdac.xslice.mp0)=0   v(xdac.xslice.mn1)=0   v(xdac.xslice.mp1)=0
+ v(xdac.xslice.mn2)=0   v(xdac.xslice.mp2)=0   v(xdac.xslice.mn3)=0   v(xdac.xslice.mp3)=0
+ v(xdac.xslice.mn4)=0   v(xdac.xslice.mp4)=0   v(xdac.xslice.mn5)=0   v(xdac.xslice.mp5)=0
+ v(xdac.xslice.rn0a)=0  v(xdac.xslice.rn0b)=0  v(xdac.xslice.rn0c)=0  v(xdac.xslice.rn1a)=0
+ v(xdac.xslice.rp0a)=0  v(xdac.xslice.rp0b)=0  v(xdac.xslice.rp0c)=0  v(xdac.xslice.rp1a)=0
