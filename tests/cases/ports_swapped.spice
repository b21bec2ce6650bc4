* ============================================================================
* ports_swapped.spice   ports_good.spice with A_N and B of X_2_ swapped
* ============================================================================
.subckt ports_small clk rst_n a0 a1 q0 q1 y vddd vss
X_2_ _0_ a1 a0 vddd vss sg13g2_nand2b_1
X_3_ y _0_ vss vddd vss sg13g2_nor2_1
X_4_ q0 nc__4__Q_N clk y rst_n vddd vss sg13g2_dfrbp_1
X_5_ q1 clk a1 rst_n
+ vddd vss sg13g2_dfrbpq_1
.ends ports_small
