* ============================================================================
* ratiosteer.spice   top level of the 10-bit current-steering DAC
* ============================================================================

.subckt ratiosteer vdda vddd vss clk rst_n
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ dly_on range vctrl iref outp outn

* ----------------------------------------------------------------------------
* Delay-control logic, 1.2 V standard cells
* ----------------------------------------------------------------------------
xctrl clk rst_n dly_on din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dly_en vddd vss
+ ratiosteer_ctrl

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
xls0    code0  d0      db0      vddd vdda vss level_shifter
xls1    code1  d1      db1      vddd vdda vss level_shifter
xls2    code2  d2      db2      vddd vdda vss level_shifter
xls3    code3  d3      db3      vddd vdda vss level_shifter
xls4    code4  d4      db4      vddd vdda vss level_shifter
xls5    code5  d5      db5      vddd vdda vss level_shifter
xls6    code6  d6      db6      vddd vdda vss level_shifter
xls7    code7  d7      db7      vddd vdda vss level_shifter
xls8    code8  d8      db8      vddd vdda vss level_shifter
xls9    code9  d9      db9      vddd vdda vss level_shifter
xlsen  dly_en en      enb      vddd vdda vss level_shifter
xlsclk clk    clkls   clklsb   vddd vdda vss level_shifter
xlsrng range  range_h rangeb_h vddd vdda vss level_shifter
xlsrst rst_n  rstn_h  rst_h    vddd vdda vss level_shifter

* ----------------------------------------------------------------------------
* Clock buffers to ten re-timing flip-flops
* ----------------------------------------------------------------------------
xclk1 clkls clkm  vdda vss clock_buffer
xclk2 clkm  clkhv vdda vss clock_buffer
xclk3 clklsb clkbm  vdda vss clock_buffer
xclk4 clkbm  clkhvb vdda vss clock_buffer

* ----------------------------------------------------------------------------
* Bias and current sources
* ----------------------------------------------------------------------------
xbias iref range_h rangeb_h vbp vcas viso vdda vss bias_gen
xarray vbp vcas vdda s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 cs_array

* ----------------------------------------------------------------------------
* Bits 0 to 5
* ----------------------------------------------------------------------------
xslice d0 d1 d2 d3 d4 d5 clkhv clkhvb rstn_h en enb vctrl
+ s0 s1 s2 s3 s4 s5 outp outn vbp viso vdda vss timing_slice

* ----------------------------------------------------------------------------
* Bits 6 to 9
* ----------------------------------------------------------------------------
* Drivers and switches of bits 7 to 9 are 2, 4 and 8 copies of bit 6's in each
* phase. Each phase line carries eight drivers, so that every line sees one
* load. A spare driver drives no switch, since its output load moves its line
* by 0.2 ps at most, while the 34 spare gates of 64 units drew 1.3 mW with
* every bit toggling.
*
* Each stage line also carries dummy inputs of 7.7 driver inputs' worth, so
* that bit 0, whose line has no dummies, leads bit 9 by about its delay
* buffer's delay. The wire loads are those of bit 5 on the extracted slice
* (q, qb, an, ap), about twice its stage lines, since each line of bits 6
* to 9 spans eight drivers, and a little more than its gate lines.
xff6    d6 clkhv clkhvb rstn_h q6 qb6 vdda vss retime_ff
xbn6a   q6  q6  an6 vss  vdda vdda vss vdb
xbn6b   an6 an6 ln6 vss  vdda vdda vss vdb
xbp6a   qb6 qb6 ap6 vss  vdda vdda vss vdb
xbp6b   ap6 ap6 lp6 vss  vdda vdda vss vdb
xln6p vdda ln6 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xln6n vss  ln6 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
xlp6p vdda lp6 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xlp6n vss  lp6 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
cw_q6  q6  vss 23f
cw_qb6 qb6 vss 23f
cw_an6 an6 vss 16f
cw_ap6 ap6 vss 16f
cw_ln6 ln6 vss 40f
cw_lp6 lp6 vss 40f
xdp6_0 lp6 gp6_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_0 ln6 gn6_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw6_0  gp6_0 gn6_0 s6 outp outn vbp viso vdda switch_pair units=64
cw_gp6_0 gp6_0 vss 35f
cw_gn6_0 gn6_0 vss 35f
xdp6_1 lp6 spp6_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_1 ln6 spn6_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_2 lp6 spp6_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_2 ln6 spn6_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_3 lp6 spp6_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_3 ln6 spn6_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_4 lp6 spp6_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_4 ln6 spn6_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_5 lp6 spp6_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_5 ln6 spn6_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_6 lp6 spp6_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_6 ln6 spn6_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp6_7 lp6 spp6_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn6_7 ln6 spn6_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xff7    d7 clkhv clkhvb rstn_h q7 qb7 vdda vss retime_ff
xbn7a   q7  q7  an7 vss  vdda vdda vss vdb
xbn7b   an7 an7 ln7 vss  vdda vdda vss vdb
xbp7a   qb7 qb7 ap7 vss  vdda vdda vss vdb
xbp7b   ap7 ap7 lp7 vss  vdda vdda vss vdb
xln7p vdda ln7 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xln7n vss  ln7 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
xlp7p vdda lp7 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xlp7n vss  lp7 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
cw_q7  q7  vss 23f
cw_qb7 qb7 vss 23f
cw_an7 an7 vss 16f
cw_ap7 ap7 vss 16f
cw_ln7 ln7 vss 40f
cw_lp7 lp7 vss 40f
xdp7_0 lp7 gp7_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_0 ln7 gn7_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw7_0  gp7_0 gn7_0 s7 outp outn vbp viso vdda switch_pair units=64
cw_gp7_0 gp7_0 vss 35f
cw_gn7_0 gn7_0 vss 35f
xdp7_1 lp7 gp7_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_1 ln7 gn7_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw7_1  gp7_1 gn7_1 s7 outp outn vbp viso vdda switch_pair units=64
cw_gp7_1 gp7_1 vss 35f
cw_gn7_1 gn7_1 vss 35f
xdp7_2 lp7 spp7_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_2 ln7 spn7_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp7_3 lp7 spp7_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_3 ln7 spn7_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp7_4 lp7 spp7_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_4 ln7 spn7_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp7_5 lp7 spp7_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_5 ln7 spn7_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp7_6 lp7 spp7_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_6 ln7 spn7_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp7_7 lp7 spp7_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn7_7 ln7 spn7_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xff8    d8 clkhv clkhvb rstn_h q8 qb8 vdda vss retime_ff
xbn8a   q8  q8  an8 vss  vdda vdda vss vdb
xbn8b   an8 an8 ln8 vss  vdda vdda vss vdb
xbp8a   qb8 qb8 ap8 vss  vdda vdda vss vdb
xbp8b   ap8 ap8 lp8 vss  vdda vdda vss vdb
xln8p vdda ln8 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xln8n vss  ln8 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
xlp8p vdda lp8 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xlp8n vss  lp8 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
cw_q8  q8  vss 23f
cw_qb8 qb8 vss 23f
cw_an8 an8 vss 16f
cw_ap8 ap8 vss 16f
cw_ln8 ln8 vss 40f
cw_lp8 lp8 vss 40f
xdp8_0 lp8 gp8_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_0 ln8 gn8_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw8_0  gp8_0 gn8_0 s8 outp outn vbp viso vdda switch_pair units=64
cw_gp8_0 gp8_0 vss 35f
cw_gn8_0 gn8_0 vss 35f
xdp8_1 lp8 gp8_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_1 ln8 gn8_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw8_1  gp8_1 gn8_1 s8 outp outn vbp viso vdda switch_pair units=64
cw_gp8_1 gp8_1 vss 35f
cw_gn8_1 gn8_1 vss 35f
xdp8_2 lp8 gp8_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_2 ln8 gn8_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw8_2  gp8_2 gn8_2 s8 outp outn vbp viso vdda switch_pair units=64
cw_gp8_2 gp8_2 vss 35f
cw_gn8_2 gn8_2 vss 35f
xdp8_3 lp8 gp8_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_3 ln8 gn8_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw8_3  gp8_3 gn8_3 s8 outp outn vbp viso vdda switch_pair units=64
cw_gp8_3 gp8_3 vss 35f
cw_gn8_3 gn8_3 vss 35f
xdp8_4 lp8 spp8_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_4 ln8 spn8_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp8_5 lp8 spp8_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_5 ln8 spn8_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp8_6 lp8 spp8_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_6 ln8 spn8_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp8_7 lp8 spp8_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn8_7 ln8 spn8_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xff9    d9 clkhv clkhvb rstn_h q9 qb9 vdda vss retime_ff
xbn9a   q9  q9  an9 vss  vdda vdda vss vdb
xbn9b   an9 an9 ln9 vss  vdda vdda vss vdb
xbp9a   qb9 qb9 ap9 vss  vdda vdda vss vdb
xbp9b   ap9 ap9 lp9 vss  vdda vdda vss vdb
xln9p vdda ln9 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xln9n vss  ln9 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
xlp9p vdda lp9 vdda vdda sg13_hv_pmos w=15.4u l=1.2u  ng=1 m=1
xlp9n vss  lp9 vss  vss  sg13_hv_nmos w=7.7u l=1.35u ng=1 m=1
cw_q9  q9  vss 23f
cw_qb9 qb9 vss 23f
cw_an9 an9 vss 16f
cw_ap9 ap9 vss 16f
cw_ln9 ln9 vss 40f
cw_lp9 lp9 vss 40f
xdp9_0 lp9 gp9_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_0 ln9 gn9_0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_0  gp9_0 gn9_0 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_0 gp9_0 vss 35f
cw_gn9_0 gn9_0 vss 35f
xdp9_1 lp9 gp9_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_1 ln9 gn9_1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_1  gp9_1 gn9_1 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_1 gp9_1 vss 35f
cw_gn9_1 gn9_1 vss 35f
xdp9_2 lp9 gp9_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_2 ln9 gn9_2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_2  gp9_2 gn9_2 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_2 gp9_2 vss 35f
cw_gn9_2 gn9_2 vss 35f
xdp9_3 lp9 gp9_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_3 ln9 gn9_3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_3  gp9_3 gn9_3 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_3 gp9_3 vss 35f
cw_gn9_3 gn9_3 vss 35f
xdp9_4 lp9 gp9_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_4 ln9 gn9_4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_4  gp9_4 gn9_4 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_4 gp9_4 vss 35f
cw_gn9_4 gn9_4 vss 35f
xdp9_5 lp9 gp9_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_5 ln9 gn9_5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_5  gp9_5 gn9_5 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_5 gp9_5 vss 35f
cw_gn9_5 gn9_5 vss 35f
xdp9_6 lp9 gp9_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_6 ln9 gn9_6 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_6  gp9_6 gn9_6 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_6 gp9_6 vss 35f
cw_gn9_6 gn9_6 vss 35f
xdp9_7 lp9 gp9_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn9_7 ln9 gn9_7 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xsw9_7  gp9_7 gn9_7 s9 outp outn vbp viso vdda switch_pair units=64
cw_gp9_7 gp9_7 vss 35f
cw_gn9_7 gn9_7 vss 35f

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* clock nets to ten flip-flops, 300 um of Metal2 at 0.1 fF/um
cw_clk  clkhv  vss 30f
cw_clkb clkhvb vss 30f
* reset line to ten flip-flops, beside the clock
cw_rstn rstn_h vss 30f
* level-shifter outputs to the flip-flops, 100 um each
cw_d0 d0 vss 10f
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_d3 d3 vss 10f
cw_d4 d4 vss 10f
cw_d5 d5 vss 10f
cw_d6 d6 vss 10f
cw_d7 d7 vss 10f
cw_d8 d8 vss 10f
cw_d9 d9 vss 10f
* output lines across the array, 600 um of Metal3
cw_outp outp vss 60f
cw_outn outn vss 60f
.ends ratiosteer
