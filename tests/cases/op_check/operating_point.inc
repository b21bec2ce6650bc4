* operating_point.inc   supplies of the known-answer deck
.param source_ohm = 50
Vvss   vss   0   0
Vvdda  vdda  vss {vdd}
Vvddd  vddd  vss {vddd}
