* ============================================================================
* dc_core.inc   bias, array and switches with gates held at DC
* ============================================================================
* Every bit starts steered to outn. A bench turns bit k to outp by altering
* Vgp<k> to 0 and Vgn<k> to the analog supply.

Vrange range_source vss {vddd*range_level}
Rrange range_source range {source_ohm}
xls    range range_h rangeb_h vddd vdda vss level_shifter
xbias  iref range_h rangeb_h vbp vcas viso vdda vss bias_gen
xarray vbp vcas vdda s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 cs_array

* ----------------------------------------------------------------------------
* Switches, bits 7 to 9 as copies of bit 6
* ----------------------------------------------------------------------------
xsw0 gp0 gn0 s0 outp outn vbp viso vdda switch_pair units=1
xsw1 gp1 gn1 s1 outp outn vbp viso vdda switch_pair units=2
xsw2 gp2 gn2 s2 outp outn vbp viso vdda switch_pair units=4
xsw3 gp3 gn3 s3 outp outn vbp viso vdda switch_pair units=8
xsw4 gp4 gn4 s4 outp outn vbp viso vdda switch_pair units=16
xsw5 gp5 gn5 s5 outp outn vbp viso vdda switch_pair units=32
xsw6_0 gp6 gn6 s6 outp outn vbp viso vdda switch_pair units=64
xsw7_0 gp7 gn7 s7 outp outn vbp viso vdda switch_pair units=64
xsw7_1 gp7 gn7 s7 outp outn vbp viso vdda switch_pair units=64
xsw8_0 gp8 gn8 s8 outp outn vbp viso vdda switch_pair units=64
xsw8_1 gp8 gn8 s8 outp outn vbp viso vdda switch_pair units=64
xsw8_2 gp8 gn8 s8 outp outn vbp viso vdda switch_pair units=64
xsw8_3 gp8 gn8 s8 outp outn vbp viso vdda switch_pair units=64
xsw9_0 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_1 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_2 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_3 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_4 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_5 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_6 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64
xsw9_7 gp9 gn9 s9 outp outn vbp viso vdda switch_pair units=64

* ----------------------------------------------------------------------------
* Gate levels
* ----------------------------------------------------------------------------
Vgp0 gp0 vss {vdd}
Vgn0 gn0 vss 0
Vgp1 gp1 vss {vdd}
Vgn1 gn1 vss 0
Vgp2 gp2 vss {vdd}
Vgn2 gn2 vss 0
Vgp3 gp3 vss {vdd}
Vgn3 gn3 vss 0
Vgp4 gp4 vss {vdd}
Vgn4 gn4 vss 0
Vgp5 gp5 vss {vdd}
Vgn5 gn5 vss 0
Vgp6 gp6 vss {vdd}
Vgn6 gn6 vss 0
Vgp7 gp7 vss {vdd}
Vgn7 gn7 vss 0
Vgp8 gp8 vss {vdd}
Vgn8 gn8 vss 0
Vgp9 gp9 vss {vdd}
Vgn9 gn9 vss 0

* ----------------------------------------------------------------------------
* Output loads with ammeters
* ----------------------------------------------------------------------------
Vampp outp loadp 0
Rloadp loadp vss {load_ohm}
Vampn outn loadn 0
Rloadn loadn vss {load_ohm}
