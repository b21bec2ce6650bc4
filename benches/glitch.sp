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
* A bit switches where its two gate lines cross and its current splits
* evenly, whichever way it moves.

.csparam supply_vdda = {vdd}
.csparam supply_vddd = {vddd}

.control
save outp outn xdac.vbp
+ xdac.xslice.gp0 xdac.xslice.gp1 xdac.xslice.gp2 xdac.xslice.gp3 xdac.xslice.gp4 xdac.xslice.gp5
+ xdac.xslice.gn0 xdac.xslice.gn1 xdac.xslice.gn2 xdac.xslice.gn3 xdac.xslice.gn4 xdac.xslice.gn5
+ xdac.gp6_0 xdac.gp7_0 xdac.gp8_0 xdac.gp9_0 xdac.gn6_0 xdac.gn7_0 xdac.gn8_0 xdac.gn9_0
* Steps stay at 20 ps, since a 100 ps limit moved the glitch area by 9%.
tran 20p $&stop_time
meas tran gate_bit0 when v(xdac.xslice.gp0)=v(xdac.xslice.gn0) td=$&carry_edge
meas tran gate_bit1 when v(xdac.xslice.gp1)=v(xdac.xslice.gn1) td=$&carry_edge
meas tran gate_bit2 when v(xdac.xslice.gp2)=v(xdac.xslice.gn2) td=$&carry_edge
meas tran gate_bit3 when v(xdac.xslice.gp3)=v(xdac.xslice.gn3) td=$&carry_edge
meas tran gate_bit4 when v(xdac.xslice.gp4)=v(xdac.xslice.gn4) td=$&carry_edge
meas tran gate_bit5 when v(xdac.xslice.gp5)=v(xdac.xslice.gn5) td=$&carry_edge
meas tran gate_bit6 when v(xdac.gp6_0)=v(xdac.gn6_0) td=$&carry_edge
meas tran gate_bit7 when v(xdac.gp7_0)=v(xdac.gn7_0) td=$&carry_edge
meas tran gate_bit8 when v(xdac.gp8_0)=v(xdac.gn8_0) td=$&carry_edge
meas tran gate_bit9 when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&carry_edge
meas tran vbp_start find v(xdac.vbp) at=$&window_start
meas tran vbp_stop find v(xdac.vbp) at=$&drift_stop

* bias drift
let drift_uv = abs(vbp_stop - vbp_start) * 1e6
if drift_uv > 20
  echo "error: source gate line drifted $&drift_uv uV over the measured window"
  quit 1
end
echo "bias_drift_uv = $&drift_uv"

* skew against bit 9
let skew0 = (gate_bit0 - gate_bit9) * 1e12
echo "skew_bit0_ps = $&skew0"
let skew1 = (gate_bit1 - gate_bit9) * 1e12
echo "skew_bit1_ps = $&skew1"
let skew2 = (gate_bit2 - gate_bit9) * 1e12
echo "skew_bit2_ps = $&skew2"
let skew3 = (gate_bit3 - gate_bit9) * 1e12
echo "skew_bit3_ps = $&skew3"
let skew4 = (gate_bit4 - gate_bit9) * 1e12
echo "skew_bit4_ps = $&skew4"
let skew5 = (gate_bit5 - gate_bit9) * 1e12
echo "skew_bit5_ps = $&skew5"
let skew6 = (gate_bit6 - gate_bit9) * 1e12
echo "skew_bit6_ps = $&skew6"
let skew7 = (gate_bit7 - gate_bit9) * 1e12
echo "skew_bit7_ps = $&skew7"
let skew8 = (gate_bit8 - gate_bit9) * 1e12
echo "skew_bit8_ps = $&skew8"

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata glitch.txt vd
.endc
.end
