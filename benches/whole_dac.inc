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
* Start state
* ----------------------------------------------------------------------------
* Every whole-DAC bench holds rst_n low at time zero. The reset clears the
* control logic and the master and slave of each re-timing flip-flop, so the
* DC point has one solution and the deck sets no nodeset.
