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
