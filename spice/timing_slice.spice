* ============================================================================
* timing_slice.spice   re-timing, delay buffers, drivers and switches, bits 0-5
* ============================================================================
* Leaf cells (retime_ff, vdb_unit, vdb, driver, switch_pair) are appended by
* make from their xschem netlists.

.subckt timing_slice d0 d1 d2 d3 d4 d5 clk clkb en enb vctrl
+ s0 s1 s2 s3 s4 s5 outp outn vbp viso vdda vss

* ----------------------------------------------------------------------------
* Re-timing
* ----------------------------------------------------------------------------
xff0 d0 clk clkb q0 qb0 vdda vss retime_ff
xff1 d1 clk clkb q1 qb1 vdda vss retime_ff
xff2 d2 clk clkb q2 qb2 vdda vss retime_ff
xff3 d3 clk clkb q3 qb3 vdda vss retime_ff
xff4 d4 clk clkb q4 qb4 vdda vss retime_ff
xff5 d5 clk clkb q5 qb5 vdda vss retime_ff

* ----------------------------------------------------------------------------
* Delay resistors, 4R 2R R R/2 R/4 R/8 of unit gates, one set a phase
* ----------------------------------------------------------------------------
* The gn phase takes q through its resistor first. The gp phase inverts qb
* first, so that both resistors pass a falling edge at the major carry.
xrn0a q0     rn0a   vctrl vdda vss vdb_unit
xrn0b rn0a   rn0b   vctrl vdda vss vdb_unit
xrn0c rn0b   rn0c   vctrl vdda vss vdb_unit
xrn0d rn0c   mn0    vctrl vdda vss vdb_unit
xrp0a ap0    rp0a   vctrl vdda vss vdb_unit
xrp0b rp0a   rp0b   vctrl vdda vss vdb_unit
xrp0c rp0b   rp0c   vctrl vdda vss vdb_unit
xrp0d rp0c   mp0    vctrl vdda vss vdb_unit
xrn1a q1     rn1a   vctrl vdda vss vdb_unit
xrn1b rn1a   mn1    vctrl vdda vss vdb_unit
xrp1a ap1    rp1a   vctrl vdda vss vdb_unit
xrp1b rp1a   mp1    vctrl vdda vss vdb_unit
xrn2a q2     mn2    vctrl vdda vss vdb_unit
xrp2a ap2    mp2    vctrl vdda vss vdb_unit
xrn3a q3     mn3    vctrl vdda vss vdb_unit
xrn3b q3     mn3    vctrl vdda vss vdb_unit
xrp3a ap3    mp3    vctrl vdda vss vdb_unit
xrp3b ap3    mp3    vctrl vdda vss vdb_unit
xrn4a q4     mn4    vctrl vdda vss vdb_unit
xrn4b q4     mn4    vctrl vdda vss vdb_unit
xrn4c q4     mn4    vctrl vdda vss vdb_unit
xrn4d q4     mn4    vctrl vdda vss vdb_unit
xrp4a ap4    mp4    vctrl vdda vss vdb_unit
xrp4b ap4    mp4    vctrl vdda vss vdb_unit
xrp4c ap4    mp4    vctrl vdda vss vdb_unit
xrp4d ap4    mp4    vctrl vdda vss vdb_unit
xrn5a q5     mn5    vctrl vdda vss vdb_unit
xrn5b q5     mn5    vctrl vdda vss vdb_unit
xrn5c q5     mn5    vctrl vdda vss vdb_unit
xrn5d q5     mn5    vctrl vdda vss vdb_unit
xrn5e q5     mn5    vctrl vdda vss vdb_unit
xrn5f q5     mn5    vctrl vdda vss vdb_unit
xrn5g q5     mn5    vctrl vdda vss vdb_unit
xrn5h q5     mn5    vctrl vdda vss vdb_unit
xrp5a ap5    mp5    vctrl vdda vss vdb_unit
xrp5b ap5    mp5    vctrl vdda vss vdb_unit
xrp5c ap5    mp5    vctrl vdda vss vdb_unit
xrp5d ap5    mp5    vctrl vdda vss vdb_unit
xrp5e ap5    mp5    vctrl vdda vss vdb_unit
xrp5f ap5    mp5    vctrl vdda vss vdb_unit
xrp5g ap5    mp5    vctrl vdda vss vdb_unit
xrp5h ap5    mp5    vctrl vdda vss vdb_unit

* ----------------------------------------------------------------------------
* Delay stages, two a phase
* ----------------------------------------------------------------------------
* A stage whose input and mid are one net is a plain inverter, so that both
* phases carry the same cells.
xbn0a q0  mn0  an0 en  enb  vdda vss vdb
xbn0b an0 an0 ln0 vss vdda vdda vss vdb
xbp0a qb0 qb0 ap0 vss vdda vdda vss vdb
xbp0b ap0 mp0 lp0 en  enb  vdda vss vdb
xbn1a q1  mn1  an1 en  enb  vdda vss vdb
xbn1b an1 an1 ln1 vss vdda vdda vss vdb
xbp1a qb1 qb1 ap1 vss vdda vdda vss vdb
xbp1b ap1 mp1 lp1 en  enb  vdda vss vdb
xbn2a q2  mn2  an2 en  enb  vdda vss vdb
xbn2b an2 an2 ln2 vss vdda vdda vss vdb
xbp2a qb2 qb2 ap2 vss vdda vdda vss vdb
xbp2b ap2 mp2 lp2 en  enb  vdda vss vdb
xbn3a q3  mn3  an3 en  enb  vdda vss vdb
xbn3b an3 an3 ln3 vss vdda vdda vss vdb
xbp3a qb3 qb3 ap3 vss vdda vdda vss vdb
xbp3b ap3 mp3 lp3 en  enb  vdda vss vdb
xbn4a q4  mn4  an4 en  enb  vdda vss vdb
xbn4b an4 an4 ln4 vss vdda vdda vss vdb
xbp4a qb4 qb4 ap4 vss vdda vdda vss vdb
xbp4b ap4 mp4 lp4 en  enb  vdda vss vdb
xbn5a q5  mn5  an5 en  enb  vdda vss vdb
xbn5b an5 an5 ln5 vss vdda vdda vss vdb
xbp5a qb5 qb5 ap5 vss vdda vdda vss vdb
xbp5b ap5 mp5 lp5 en  enb  vdda vss vdb

* ----------------------------------------------------------------------------
* Drivers, sized for a lead of D/2^k on bit 9
* ----------------------------------------------------------------------------
* Bit 0 has minimum channels. Longer channels on bits 1 to 5 slow them to
* the lead that their buffer's delay removes at the one vctrl. The lengths
* are set on the extracted slice, where 6 to 9 fF of wiring on each first
* inverter's output outweighs the gates it drives.
xdn0 ln0 gn0 vdda vss driver wp=0.3u wn=0.15u lpmos=0.4u  lnmos=0.45u  wo=0.15u wr=0.15u ws=0.15u lslow=0.45u
xdp0 lp0 gp0 vdda vss driver wp=0.3u wn=0.15u lpmos=0.4u  lnmos=0.45u  wo=0.15u wr=0.15u ws=0.15u lslow=0.45u
xdn1 ln1 gn1 vdda vss driver wp=0.3u wn=0.15u lpmos=1.36u lnmos=1.53u  wo=0.15u wr=0.15u ws=0.15u lslow=1.53u
xdp1 lp1 gp1 vdda vss driver wp=0.3u wn=0.15u lpmos=1.36u lnmos=1.53u  wo=0.15u wr=0.15u ws=0.15u lslow=1.53u
xdn2 ln2 gn2 vdda vss driver wp=0.3u wn=0.15u lpmos=1.44u lnmos=1.62u  wo=0.3u  wr=0.15u ws=0.3u  lslow=1.62u
xdp2 lp2 gp2 vdda vss driver wp=0.3u wn=0.15u lpmos=1.44u lnmos=1.62u  wo=0.3u  wr=0.15u ws=0.3u  lslow=1.62u
xdn3 ln3 gn3 vdda vss driver wp=0.3u wn=0.15u lpmos=1.55u lnmos=1.74u  wo=0.3u  wr=0.15u ws=0.3u  lslow=1.74u
xdp3 lp3 gp3 vdda vss driver wp=0.3u wn=0.15u lpmos=1.55u lnmos=1.74u  wo=0.3u  wr=0.15u ws=0.3u  lslow=1.74u
xdn4 ln4 gn4 vdda vss driver wp=0.5u wn=0.25u lpmos=1.95u lnmos=2.19u  wo=0.5u  wr=0.2u  ws=0.5u  lslow=2.19u
xdp4 lp4 gp4 vdda vss driver wp=0.5u wn=0.25u lpmos=1.95u lnmos=2.19u  wo=0.5u  wr=0.2u  ws=0.5u  lslow=2.19u
xdn5 ln5 gn5 vdda vss driver wp=1u   wn=0.5u  lpmos=2.35u lnmos=2.64u  wo=1u    wr=0.3u  ws=1u    lslow=2.64u
xdp5 lp5 gp5 vdda vss driver wp=1u   wn=0.5u  lpmos=2.35u lnmos=2.64u  wo=1u    wr=0.3u  ws=1u    lslow=2.64u

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
xsw0 gp0 gn0 s0 outp outn vbp viso vdda switch_pair units=1
xsw1 gp1 gn1 s1 outp outn vbp viso vdda switch_pair units=2
xsw2 gp2 gn2 s2 outp outn vbp viso vdda switch_pair units=4
xsw3 gp3 gn3 s3 outp outn vbp viso vdda switch_pair units=8
xsw4 gp4 gn4 s4 outp outn vbp viso vdda switch_pair units=16
xsw5 gp5 gn5 s5 outp outn vbp viso vdda switch_pair units=32

.ends timing_slice
