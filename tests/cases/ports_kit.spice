* ============================================================================
* ports_kit.spice   kit .subckt lines without bodies
* ============================================================================
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
