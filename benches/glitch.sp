* glitch.sp   major-carry glitch of the whole DAC
* ============================================================================
* glitch.sp   major-carry glitch of the whole DAC
* ============================================================================
.include $ROOT/benches/operating_point.inc
.include $ROOT/benches/whole_dac.inc
.include $ROOT/benches/stimulus/glitch.inc

Vdly   dly_source   vss {vddd*delay_on}
Rdly   dly_source   dly_on {source_ohm}
Vrange range_source vss {vddd*range_hi}
Rrange range_source range  {source_ohm}

* ----------------------------------------------------------------------------
* Switch timing at the carry
* ----------------------------------------------------------------------------
* A bit's current is split evenly where the two switch nodes of its pair
* meet, since both isolation cascodes share one gate. Skews are taken there,
* because the gates cross near 0 V and the current moves later. A pair that
* is off on both sides lets its source node rise, which the own row bounds at
* the carry and at the step back to 511.

.csparam half_vdda = {vdd/2}

.control
save outp outn xdac.vbp xdac.s0 xdac.s5 xdac.s9
+ xdac.xslice.gp0 xdac.xslice.gn0 xdac.xslice.q0 xdac.xslice.qb0
+ xdac.xslice.gp1 xdac.xslice.gn1 xdac.xslice.q1 xdac.xslice.qb1
+ xdac.xslice.gp2 xdac.xslice.gn2 xdac.xslice.q2 xdac.xslice.qb2
+ xdac.xslice.gp3 xdac.xslice.gn3 xdac.xslice.q3 xdac.xslice.qb3
+ xdac.xslice.gp4 xdac.xslice.gn4 xdac.xslice.q4 xdac.xslice.qb4
+ xdac.xslice.gp5 xdac.xslice.gn5 xdac.xslice.q5 xdac.xslice.qb5
+ xdac.gp6_0 xdac.gn6_0 xdac.q6 xdac.qb6
+ xdac.gp7_0 xdac.gn7_0 xdac.q7 xdac.qb7
+ xdac.gp8_0 xdac.gn8_0 xdac.q8 xdac.qb8
+ xdac.gp9_0 xdac.gn9_0 xdac.q9 xdac.qb9
+ xdac.xslice.xsw0_xp xdac.xslice.xsw0_xn xdac.xslice.xsw1_xp xdac.xslice.xsw1_xn xdac.xslice.xsw2_xp xdac.xslice.xsw2_xn
+ xdac.xslice.xsw3_xp xdac.xslice.xsw3_xn xdac.xslice.xsw4_xp xdac.xslice.xsw4_xn xdac.xslice.xsw5_xp xdac.xslice.xsw5_xn
+ xdac.xsw6_0.xp xdac.xsw6_0.xn xdac.xsw7_0.xp xdac.xsw7_0.xn
+ xdac.xsw8_0.xp xdac.xsw8_0.xn xdac.xsw9_0.xp xdac.xsw9_0.xn
* Steps stay at 20 ps, since a 100 ps limit moved the glitch area by 9%.
tran 20p $&stop_time
meas tran vbp_start find v(xdac.vbp) at=$&window_start
meas tran vbp_stop find v(xdac.vbp) at=$&drift_stop

* bias drift
let drift_uv = abs(vbp_stop - vbp_start) * 1e6
if drift_uv > 20
  echo "error: source gate line drifted $&drift_uv uV over the measured window"
  quit 1
end
echo "bias_drift_uv = $&drift_uv"

* gate crossings, latch outputs and half transfer
meas tran gate_bit0 when v(xdac.xslice.gp0)=v(xdac.xslice.gn0) td=$&carry_edge
meas tran volts_bit0 find v(xdac.xslice.gp0) when v(xdac.xslice.gp0)=v(xdac.xslice.gn0) td=$&carry_edge
meas tran q_bit0 when v(xdac.xslice.q0)=$&half_vdda td=$&carry_edge
meas tran qb_bit0 when v(xdac.xslice.qb0)=$&half_vdda td=$&carry_edge
meas tran split_bit0 when v(xdac.xslice.xsw0_xp)=v(xdac.xslice.xsw0_xn) td=$&carry_edge
let time_bit0 = (gate_bit0 - $&carry_edge) * 1e9
let q_ns_bit0 = (q_bit0 - $&carry_edge) * 1e9
let qb_ns_bit0 = (qb_bit0 - $&carry_edge) * 1e9
let split_ns_bit0 = (split_bit0 - $&carry_edge) * 1e9
echo "gate_time_bit0_ns = $&time_bit0"
echo "gate_volts_bit0 = $&volts_bit0"
echo "q_half_bit0_ns = $&q_ns_bit0"
echo "qb_half_bit0_ns = $&qb_ns_bit0"
echo "half_transfer_bit0_ns = $&split_ns_bit0"
meas tran gate_bit1 when v(xdac.xslice.gp1)=v(xdac.xslice.gn1) td=$&carry_edge
meas tran volts_bit1 find v(xdac.xslice.gp1) when v(xdac.xslice.gp1)=v(xdac.xslice.gn1) td=$&carry_edge
meas tran q_bit1 when v(xdac.xslice.q1)=$&half_vdda td=$&carry_edge
meas tran qb_bit1 when v(xdac.xslice.qb1)=$&half_vdda td=$&carry_edge
meas tran split_bit1 when v(xdac.xslice.xsw1_xp)=v(xdac.xslice.xsw1_xn) td=$&carry_edge
let time_bit1 = (gate_bit1 - $&carry_edge) * 1e9
let q_ns_bit1 = (q_bit1 - $&carry_edge) * 1e9
let qb_ns_bit1 = (qb_bit1 - $&carry_edge) * 1e9
let split_ns_bit1 = (split_bit1 - $&carry_edge) * 1e9
echo "gate_time_bit1_ns = $&time_bit1"
echo "gate_volts_bit1 = $&volts_bit1"
echo "q_half_bit1_ns = $&q_ns_bit1"
echo "qb_half_bit1_ns = $&qb_ns_bit1"
echo "half_transfer_bit1_ns = $&split_ns_bit1"
meas tran gate_bit2 when v(xdac.xslice.gp2)=v(xdac.xslice.gn2) td=$&carry_edge
meas tran volts_bit2 find v(xdac.xslice.gp2) when v(xdac.xslice.gp2)=v(xdac.xslice.gn2) td=$&carry_edge
meas tran q_bit2 when v(xdac.xslice.q2)=$&half_vdda td=$&carry_edge
meas tran qb_bit2 when v(xdac.xslice.qb2)=$&half_vdda td=$&carry_edge
meas tran split_bit2 when v(xdac.xslice.xsw2_xp)=v(xdac.xslice.xsw2_xn) td=$&carry_edge
let time_bit2 = (gate_bit2 - $&carry_edge) * 1e9
let q_ns_bit2 = (q_bit2 - $&carry_edge) * 1e9
let qb_ns_bit2 = (qb_bit2 - $&carry_edge) * 1e9
let split_ns_bit2 = (split_bit2 - $&carry_edge) * 1e9
echo "gate_time_bit2_ns = $&time_bit2"
echo "gate_volts_bit2 = $&volts_bit2"
echo "q_half_bit2_ns = $&q_ns_bit2"
echo "qb_half_bit2_ns = $&qb_ns_bit2"
echo "half_transfer_bit2_ns = $&split_ns_bit2"
meas tran gate_bit3 when v(xdac.xslice.gp3)=v(xdac.xslice.gn3) td=$&carry_edge
meas tran volts_bit3 find v(xdac.xslice.gp3) when v(xdac.xslice.gp3)=v(xdac.xslice.gn3) td=$&carry_edge
meas tran q_bit3 when v(xdac.xslice.q3)=$&half_vdda td=$&carry_edge
meas tran qb_bit3 when v(xdac.xslice.qb3)=$&half_vdda td=$&carry_edge
meas tran split_bit3 when v(xdac.xslice.xsw3_xp)=v(xdac.xslice.xsw3_xn) td=$&carry_edge
let time_bit3 = (gate_bit3 - $&carry_edge) * 1e9
let q_ns_bit3 = (q_bit3 - $&carry_edge) * 1e9
let qb_ns_bit3 = (qb_bit3 - $&carry_edge) * 1e9
let split_ns_bit3 = (split_bit3 - $&carry_edge) * 1e9
echo "gate_time_bit3_ns = $&time_bit3"
echo "gate_volts_bit3 = $&volts_bit3"
echo "q_half_bit3_ns = $&q_ns_bit3"
echo "qb_half_bit3_ns = $&qb_ns_bit3"
echo "half_transfer_bit3_ns = $&split_ns_bit3"
meas tran gate_bit4 when v(xdac.xslice.gp4)=v(xdac.xslice.gn4) td=$&carry_edge
meas tran volts_bit4 find v(xdac.xslice.gp4) when v(xdac.xslice.gp4)=v(xdac.xslice.gn4) td=$&carry_edge
meas tran q_bit4 when v(xdac.xslice.q4)=$&half_vdda td=$&carry_edge
meas tran qb_bit4 when v(xdac.xslice.qb4)=$&half_vdda td=$&carry_edge
meas tran split_bit4 when v(xdac.xslice.xsw4_xp)=v(xdac.xslice.xsw4_xn) td=$&carry_edge
let time_bit4 = (gate_bit4 - $&carry_edge) * 1e9
let q_ns_bit4 = (q_bit4 - $&carry_edge) * 1e9
let qb_ns_bit4 = (qb_bit4 - $&carry_edge) * 1e9
let split_ns_bit4 = (split_bit4 - $&carry_edge) * 1e9
echo "gate_time_bit4_ns = $&time_bit4"
echo "gate_volts_bit4 = $&volts_bit4"
echo "q_half_bit4_ns = $&q_ns_bit4"
echo "qb_half_bit4_ns = $&qb_ns_bit4"
echo "half_transfer_bit4_ns = $&split_ns_bit4"
meas tran gate_bit5 when v(xdac.xslice.gp5)=v(xdac.xslice.gn5) td=$&carry_edge
meas tran volts_bit5 find v(xdac.xslice.gp5) when v(xdac.xslice.gp5)=v(xdac.xslice.gn5) td=$&carry_edge
meas tran q_bit5 when v(xdac.xslice.q5)=$&half_vdda td=$&carry_edge
meas tran qb_bit5 when v(xdac.xslice.qb5)=$&half_vdda td=$&carry_edge
meas tran split_bit5 when v(xdac.xslice.xsw5_xp)=v(xdac.xslice.xsw5_xn) td=$&carry_edge
let time_bit5 = (gate_bit5 - $&carry_edge) * 1e9
let q_ns_bit5 = (q_bit5 - $&carry_edge) * 1e9
let qb_ns_bit5 = (qb_bit5 - $&carry_edge) * 1e9
let split_ns_bit5 = (split_bit5 - $&carry_edge) * 1e9
echo "gate_time_bit5_ns = $&time_bit5"
echo "gate_volts_bit5 = $&volts_bit5"
echo "q_half_bit5_ns = $&q_ns_bit5"
echo "qb_half_bit5_ns = $&qb_ns_bit5"
echo "half_transfer_bit5_ns = $&split_ns_bit5"
meas tran gate_bit6 when v(xdac.gp6_0)=v(xdac.gn6_0) td=$&carry_edge
meas tran volts_bit6 find v(xdac.gp6_0) when v(xdac.gp6_0)=v(xdac.gn6_0) td=$&carry_edge
meas tran q_bit6 when v(xdac.q6)=$&half_vdda td=$&carry_edge
meas tran qb_bit6 when v(xdac.qb6)=$&half_vdda td=$&carry_edge
meas tran split_bit6 when v(xdac.xsw6_0.xp)=v(xdac.xsw6_0.xn) td=$&carry_edge
let time_bit6 = (gate_bit6 - $&carry_edge) * 1e9
let q_ns_bit6 = (q_bit6 - $&carry_edge) * 1e9
let qb_ns_bit6 = (qb_bit6 - $&carry_edge) * 1e9
let split_ns_bit6 = (split_bit6 - $&carry_edge) * 1e9
echo "gate_time_bit6_ns = $&time_bit6"
echo "gate_volts_bit6 = $&volts_bit6"
echo "q_half_bit6_ns = $&q_ns_bit6"
echo "qb_half_bit6_ns = $&qb_ns_bit6"
echo "half_transfer_bit6_ns = $&split_ns_bit6"
meas tran gate_bit7 when v(xdac.gp7_0)=v(xdac.gn7_0) td=$&carry_edge
meas tran volts_bit7 find v(xdac.gp7_0) when v(xdac.gp7_0)=v(xdac.gn7_0) td=$&carry_edge
meas tran q_bit7 when v(xdac.q7)=$&half_vdda td=$&carry_edge
meas tran qb_bit7 when v(xdac.qb7)=$&half_vdda td=$&carry_edge
meas tran split_bit7 when v(xdac.xsw7_0.xp)=v(xdac.xsw7_0.xn) td=$&carry_edge
let time_bit7 = (gate_bit7 - $&carry_edge) * 1e9
let q_ns_bit7 = (q_bit7 - $&carry_edge) * 1e9
let qb_ns_bit7 = (qb_bit7 - $&carry_edge) * 1e9
let split_ns_bit7 = (split_bit7 - $&carry_edge) * 1e9
echo "gate_time_bit7_ns = $&time_bit7"
echo "gate_volts_bit7 = $&volts_bit7"
echo "q_half_bit7_ns = $&q_ns_bit7"
echo "qb_half_bit7_ns = $&qb_ns_bit7"
echo "half_transfer_bit7_ns = $&split_ns_bit7"
meas tran gate_bit8 when v(xdac.gp8_0)=v(xdac.gn8_0) td=$&carry_edge
meas tran volts_bit8 find v(xdac.gp8_0) when v(xdac.gp8_0)=v(xdac.gn8_0) td=$&carry_edge
meas tran q_bit8 when v(xdac.q8)=$&half_vdda td=$&carry_edge
meas tran qb_bit8 when v(xdac.qb8)=$&half_vdda td=$&carry_edge
meas tran split_bit8 when v(xdac.xsw8_0.xp)=v(xdac.xsw8_0.xn) td=$&carry_edge
let time_bit8 = (gate_bit8 - $&carry_edge) * 1e9
let q_ns_bit8 = (q_bit8 - $&carry_edge) * 1e9
let qb_ns_bit8 = (qb_bit8 - $&carry_edge) * 1e9
let split_ns_bit8 = (split_bit8 - $&carry_edge) * 1e9
echo "gate_time_bit8_ns = $&time_bit8"
echo "gate_volts_bit8 = $&volts_bit8"
echo "q_half_bit8_ns = $&q_ns_bit8"
echo "qb_half_bit8_ns = $&qb_ns_bit8"
echo "half_transfer_bit8_ns = $&split_ns_bit8"
meas tran gate_bit9 when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&carry_edge
meas tran volts_bit9 find v(xdac.gp9_0) when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&carry_edge
meas tran q_bit9 when v(xdac.q9)=$&half_vdda td=$&carry_edge
meas tran qb_bit9 when v(xdac.qb9)=$&half_vdda td=$&carry_edge
meas tran split_bit9 when v(xdac.xsw9_0.xp)=v(xdac.xsw9_0.xn) td=$&carry_edge
let time_bit9 = (gate_bit9 - $&carry_edge) * 1e9
let q_ns_bit9 = (q_bit9 - $&carry_edge) * 1e9
let qb_ns_bit9 = (qb_bit9 - $&carry_edge) * 1e9
let split_ns_bit9 = (split_bit9 - $&carry_edge) * 1e9
echo "gate_time_bit9_ns = $&time_bit9"
echo "gate_volts_bit9 = $&volts_bit9"
echo "q_half_bit9_ns = $&q_ns_bit9"
echo "qb_half_bit9_ns = $&qb_ns_bit9"
echo "half_transfer_bit9_ns = $&split_ns_bit9"

* skew of the half transfer against bit 9
let skew0 = (split_bit0 - split_bit9) * 1e12
echo "skew_bit0_ps = $&skew0"
let skew1 = (split_bit1 - split_bit9) * 1e12
echo "skew_bit1_ps = $&skew1"
let skew2 = (split_bit2 - split_bit9) * 1e12
echo "skew_bit2_ps = $&skew2"
let skew3 = (split_bit3 - split_bit9) * 1e12
echo "skew_bit3_ps = $&skew3"
let skew4 = (split_bit4 - split_bit9) * 1e12
echo "skew_bit4_ps = $&skew4"
let skew5 = (split_bit5 - split_bit9) * 1e12
echo "skew_bit5_ps = $&skew5"
let skew6 = (split_bit6 - split_bit9) * 1e12
echo "skew_bit6_ps = $&skew6"
let skew7 = (split_bit7 - split_bit9) * 1e12
echo "skew_bit7_ps = $&skew7"
let skew8 = (split_bit8 - split_bit9) * 1e12
echo "skew_bit8_ps = $&skew8"

* gate crossing against bit 9
let gate_skew0 = (gate_bit0 - gate_bit9) * 1e12
echo "gate_skew_bit0_ps = $&gate_skew0"
let gate_skew1 = (gate_bit1 - gate_bit9) * 1e12
echo "gate_skew_bit1_ps = $&gate_skew1"
let gate_skew2 = (gate_bit2 - gate_bit9) * 1e12
echo "gate_skew_bit2_ps = $&gate_skew2"
let gate_skew3 = (gate_bit3 - gate_bit9) * 1e12
echo "gate_skew_bit3_ps = $&gate_skew3"
let gate_skew4 = (gate_bit4 - gate_bit9) * 1e12
echo "gate_skew_bit4_ps = $&gate_skew4"
let gate_skew5 = (gate_bit5 - gate_bit9) * 1e12
echo "gate_skew_bit5_ps = $&gate_skew5"
let gate_skew6 = (gate_bit6 - gate_bit9) * 1e12
echo "gate_skew_bit6_ps = $&gate_skew6"
let gate_skew7 = (gate_bit7 - gate_bit9) * 1e12
echo "gate_skew_bit7_ps = $&gate_skew7"
let gate_skew8 = (gate_bit8 - gate_bit9) * 1e12
echo "gate_skew_bit8_ps = $&gate_skew8"

* source-node rise at the carry and at the step back
let source_rise = -1
meas tran base_carry0 find v(xdac.s0) at=$&carry_edge
meas tran peak_carry0 max v(xdac.s0) from=$&carry_edge to=$&carry_end
let rise_carry0 = peak_carry0 - base_carry0
echo "source_rise_carry_bit0_v = $&rise_carry0"
if rise_carry0 > source_rise
  let source_rise = rise_carry0
end
meas tran base_carry5 find v(xdac.s5) at=$&carry_edge
meas tran peak_carry5 max v(xdac.s5) from=$&carry_edge to=$&carry_end
let rise_carry5 = peak_carry5 - base_carry5
echo "source_rise_carry_bit5_v = $&rise_carry5"
if rise_carry5 > source_rise
  let source_rise = rise_carry5
end
meas tran base_carry9 find v(xdac.s9) at=$&carry_edge
meas tran peak_carry9 max v(xdac.s9) from=$&carry_edge to=$&carry_end
let rise_carry9 = peak_carry9 - base_carry9
echo "source_rise_carry_bit9_v = $&rise_carry9"
if rise_carry9 > source_rise
  let source_rise = rise_carry9
end
meas tran base_back0 find v(xdac.s0) at=$&back_edge
meas tran peak_back0 max v(xdac.s0) from=$&back_edge to=$&back_end
let rise_back0 = peak_back0 - base_back0
echo "source_rise_back_bit0_v = $&rise_back0"
if rise_back0 > source_rise
  let source_rise = rise_back0
end
meas tran base_back5 find v(xdac.s5) at=$&back_edge
meas tran peak_back5 max v(xdac.s5) from=$&back_edge to=$&back_end
let rise_back5 = peak_back5 - base_back5
echo "source_rise_back_bit5_v = $&rise_back5"
if rise_back5 > source_rise
  let source_rise = rise_back5
end
meas tran base_back9 find v(xdac.s9) at=$&back_edge
meas tran peak_back9 max v(xdac.s9) from=$&back_edge to=$&back_end
let rise_back9 = peak_back9 - base_back9
echo "source_rise_back_bit9_v = $&rise_back9"
if rise_back9 > source_rise
  let source_rise = rise_back9
end
echo "source_rise_v = $&source_rise"

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata glitch.txt vd outp outn
.endc
.end
