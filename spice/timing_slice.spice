* ============================================================================
* timing_slice.spice   re-timing, delay buffers, drivers and switches, bits 0-5
* ============================================================================
* Leaf cells (retime_ff, vdb_unit, vdb, driver, switch_pair) are appended by
* make from their xschem netlists.

.subckt timing_slice d0 d1 d2 d3 d4 d5 clk clkb rstn en enb vctrl
+ s0 s1 s2 s3 s4 s5 outp outn vbp viso vdda vss

* ----------------------------------------------------------------------------
* Re-timing
* ----------------------------------------------------------------------------
xff0 d0 clk clkb rstn q0 qb0 vdda vss retime_ff
xff1 d1 clk clkb rstn q1 qb1 vdda vss retime_ff
xff2 d2 clk clkb rstn q2 qb2 vdda vss retime_ff
xff3 d3 clk clkb rstn q3 qb3 vdda vss retime_ff
xff4 d4 clk clkb rstn q4 qb4 vdda vss retime_ff
xff5 d5 clk clkb rstn q5 qb5 vdda vss retime_ff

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
* Drivers, one of bit 6's a phase
* ----------------------------------------------------------------------------
* Every bit drives its gates with bit 6's driver, so that every driver sees
* the gates of 64 switch units. Bits 0 to 5 fill the units they lack with a
* dummy gate on vdda.
xdn0 ln0 gn0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp0 lp0 gp0 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn1 ln1 gn1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp1 lp1 gp1 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn2 ln2 gn2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp2 lp2 gp2 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn3 ln3 gn3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp3 lp3 gp3 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn4 ln4 gn4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp4 lp4 gp4 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdn5 ln5 gn5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u
xdp5 lp5 gp5 vdda vss driver wp=2u wn=1u lpmos=1.2u lnmos=1.35u wo=2u wr=0.6u ws=2u lslow=1u

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------
* Each stage line of bits 6 to 9 drives eight drivers. Bit k's line carries
* its own driver and the inputs of 7 - x/2^k more, which leaves it a lead of
* D/2^k on bit 9 for its delay buffer to remove.
xlpn2 vdda ln2 vdda vdda sg13_hv_pmos w=7u l=1.2u  ng=1 m=1
xlnn2 vss  ln2 vss  vss  sg13_hv_nmos w=3.5u l=1.35u ng=1 m=1
xlpp2 vdda lp2 vdda vdda sg13_hv_pmos w=7u l=1.2u  ng=1 m=1
xlnp2 vss  lp2 vss  vss  sg13_hv_nmos w=3.5u l=1.35u ng=1 m=1
xlpn3 vdda ln3 vdda vdda sg13_hv_pmos w=14.4u l=1.2u  ng=1 m=1
xlnn3 vss  ln3 vss  vss  sg13_hv_nmos w=7.2u l=1.35u ng=1 m=1
xlpp3 vdda lp3 vdda vdda sg13_hv_pmos w=14.4u l=1.2u  ng=1 m=1
xlnp3 vss  lp3 vss  vss  sg13_hv_nmos w=7.2u l=1.35u ng=1 m=1
xlpn4 vdda ln4 vdda vdda sg13_hv_pmos w=18.4u l=1.2u  ng=1 m=1
xlnn4 vss  ln4 vss  vss  sg13_hv_nmos w=9.2u l=1.35u ng=1 m=1
xlpp4 vdda lp4 vdda vdda sg13_hv_pmos w=18.4u l=1.2u  ng=1 m=1
xlnp4 vss  lp4 vss  vss  sg13_hv_nmos w=9.2u l=1.35u ng=1 m=1
xlpn5 vdda ln5 vdda vdda sg13_hv_pmos w=11u l=1.2u  ng=1 m=1
xlnn5 vss  ln5 vss  vss  sg13_hv_nmos w=5.5u l=1.35u ng=1 m=1
xlpp5 vdda lp5 vdda vdda sg13_hv_pmos w=11u l=1.2u  ng=1 m=1
xlnp5 vss  lp5 vss  vss  sg13_hv_nmos w=5.5u l=1.35u ng=1 m=1
xgdn0 vdda gn0 vdda vdda sg13_hv_pmos w=18.9u l=0.4u ng=1 m=1
xgdp0 vdda gp0 vdda vdda sg13_hv_pmos w=18.9u l=0.4u ng=1 m=1
xgdn1 vdda gn1 vdda vdda sg13_hv_pmos w=18.6u l=0.4u ng=1 m=1
xgdp1 vdda gp1 vdda vdda sg13_hv_pmos w=18.6u l=0.4u ng=1 m=1
xgdn2 vdda gn2 vdda vdda sg13_hv_pmos w=18u l=0.4u ng=1 m=1
xgdp2 vdda gp2 vdda vdda sg13_hv_pmos w=18u l=0.4u ng=1 m=1
xgdn3 vdda gn3 vdda vdda sg13_hv_pmos w=16.8u l=0.4u ng=1 m=1
xgdp3 vdda gp3 vdda vdda sg13_hv_pmos w=16.8u l=0.4u ng=1 m=1
xgdn4 vdda gn4 vdda vdda sg13_hv_pmos w=14.4u l=0.4u ng=1 m=1
xgdp4 vdda gp4 vdda vdda sg13_hv_pmos w=14.4u l=0.4u ng=1 m=1
xgdn5 vdda gn5 vdda vdda sg13_hv_pmos w=9.6u l=0.4u ng=1 m=1
xgdp5 vdda gp5 vdda vdda sg13_hv_pmos w=9.6u l=0.4u ng=1 m=1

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
