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
* Delay resistors, 4R 2R R R/2 R/4 R/8 of unit gates
* ----------------------------------------------------------------------------
xr0a q0   r0a  vctrl vdda vss vdb_unit
xr0b r0a  r0b  vctrl vdda vss vdb_unit
xr0c r0b  r0c  vctrl vdda vss vdb_unit
xr0d r0c  mid0 vctrl vdda vss vdb_unit
xr1a q1   r1a  vctrl vdda vss vdb_unit
xr1b r1a  mid1 vctrl vdda vss vdb_unit
xr2a q2   mid2 vctrl vdda vss vdb_unit
xr3a q3   mid3 vctrl vdda vss vdb_unit
xr3b q3   mid3 vctrl vdda vss vdb_unit
xr4a q4   mid4 vctrl vdda vss vdb_unit
xr4b q4   mid4 vctrl vdda vss vdb_unit
xr4c q4   mid4 vctrl vdda vss vdb_unit
xr4d q4   mid4 vctrl vdda vss vdb_unit
xr5a q5   mid5 vctrl vdda vss vdb_unit
xr5b q5   mid5 vctrl vdda vss vdb_unit
xr5c q5   mid5 vctrl vdda vss vdb_unit
xr5d q5   mid5 vctrl vdda vss vdb_unit
xr5e q5   mid5 vctrl vdda vss vdb_unit
xr5f q5   mid5 vctrl vdda vss vdb_unit
xr5g q5   mid5 vctrl vdda vss vdb_unit
xr5h q5   mid5 vctrl vdda vss vdb_unit

* ----------------------------------------------------------------------------
* Bypass and fixed buffers
* ----------------------------------------------------------------------------
xvdb0 q0 mid0 line0 en enb vdda vss vdb
xvdb1 q1 mid1 line1 en enb vdda vss vdb
xvdb2 q2 mid2 line2 en enb vdda vss vdb
xvdb3 q3 mid3 line3 en enb vdda vss vdb
xvdb4 q4 mid4 line4 en enb vdda vss vdb
xvdb5 q5 mid5 line5 en enb vdda vss vdb

* ----------------------------------------------------------------------------
* Drivers, sized for a lead of D/2^k on bit 9, D near 0.4 ns
* ----------------------------------------------------------------------------
* Small loads leave bits 0 to 2 self-loaded, so width cannot set their lead.
* Longer channels on bits 1 to 5 slow them to the lead that their buffer's
* delay removes at the one vctrl.
xdrv0 line0 gp0 gn0 vdda vss driver wp=0.3u wn=0.6u lpmos=0.4u  lnmos=0.45u
xdrv1 line1 gp1 gn1 vdda vss driver wp=0.3u wn=0.6u lpmos=0.8u  lnmos=0.9u
xdrv2 line2 gp2 gn2 vdda vss driver wp=0.3u wn=0.6u lpmos=0.87u lnmos=0.98u
xdrv3 line3 gp3 gn3 vdda vss driver wp=0.3u wn=0.6u lpmos=0.77u lnmos=0.87u
xdrv4 line4 gp4 gn4 vdda vss driver wp=0.4u wn=0.8u lpmos=0.65u lnmos=0.73u
xdrv5 line5 gp5 gn5 vdda vss driver wp=0.6u wn=1.2u lpmos=0.52u lnmos=0.59u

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
