* whole_dac.inc   cell, instance and loads of the known-answer deck
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt pair a b vdda vss
Rtop vdda a 1k
Rbottom b vss 1k
.ends pair
xdac outp outn
+    vdda vss pair
Rloadp outp vss 100
Rloadn outn vss 100
Cloadp outp vss 2p
