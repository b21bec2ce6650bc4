* glitch_delay.sp   major-carry glitch, delay on then off
* ============================================================================
* glitch_delay.sp   major-carry glitch, delay on then off
* ============================================================================
.include $ROOT/benches/operating_point.inc
.include $ROOT/benches/whole_dac.inc
.include $ROOT/benches/stimulus/glitch_delay.inc

Vrange range_source vss {vddd*range_hi}
Rrange range_source range  {source_ohm}

* ----------------------------------------------------------------------------
* Both carries in one run
* ----------------------------------------------------------------------------
* The carry with the buffers in comes first, then the step back to 511 and
* the carry again with dly_on low, which the stimulus drops while 512 is
* held. One transient of 134 ns takes the place of two of 114 ns.

.control
save outp outn xdac.vbp
+ xdac.xslice.gp0 xdac.xslice.gp1 xdac.xslice.gp2 xdac.xslice.gp3 xdac.xslice.gp4 xdac.xslice.gp5
+ xdac.xslice.gn0 xdac.xslice.gn1 xdac.xslice.gn2 xdac.xslice.gn3 xdac.xslice.gn4 xdac.xslice.gn5
+ xdac.gp6_0 xdac.gp7_0 xdac.gp8_0 xdac.gp9_0 xdac.gn6_0 xdac.gn7_0 xdac.gn8_0 xdac.gn9_0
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

* delay on
meas tran gate_on_bit0 when v(xdac.xslice.gp0)=v(xdac.xslice.gn0) td=$&carry_edge
meas tran gate_on_bit1 when v(xdac.xslice.gp1)=v(xdac.xslice.gn1) td=$&carry_edge
meas tran gate_on_bit2 when v(xdac.xslice.gp2)=v(xdac.xslice.gn2) td=$&carry_edge
meas tran gate_on_bit3 when v(xdac.xslice.gp3)=v(xdac.xslice.gn3) td=$&carry_edge
meas tran gate_on_bit4 when v(xdac.xslice.gp4)=v(xdac.xslice.gn4) td=$&carry_edge
meas tran gate_on_bit5 when v(xdac.xslice.gp5)=v(xdac.xslice.gn5) td=$&carry_edge
meas tran gate_on_bit6 when v(xdac.gp6_0)=v(xdac.gn6_0) td=$&carry_edge
meas tran gate_on_bit7 when v(xdac.gp7_0)=v(xdac.gn7_0) td=$&carry_edge
meas tran gate_on_bit8 when v(xdac.gp8_0)=v(xdac.gn8_0) td=$&carry_edge
meas tran gate_on_bit9 when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&carry_edge

* skew against bit 9
let skew_on_0 = (gate_on_bit0 - gate_on_bit9) * 1e12
echo "skew_on_bit0_ps = $&skew_on_0"
let skew_on_1 = (gate_on_bit1 - gate_on_bit9) * 1e12
echo "skew_on_bit1_ps = $&skew_on_1"
let skew_on_2 = (gate_on_bit2 - gate_on_bit9) * 1e12
echo "skew_on_bit2_ps = $&skew_on_2"
let skew_on_3 = (gate_on_bit3 - gate_on_bit9) * 1e12
echo "skew_on_bit3_ps = $&skew_on_3"
let skew_on_4 = (gate_on_bit4 - gate_on_bit9) * 1e12
echo "skew_on_bit4_ps = $&skew_on_4"
let skew_on_5 = (gate_on_bit5 - gate_on_bit9) * 1e12
echo "skew_on_bit5_ps = $&skew_on_5"
let skew_on_6 = (gate_on_bit6 - gate_on_bit9) * 1e12
echo "skew_on_bit6_ps = $&skew_on_6"
let skew_on_7 = (gate_on_bit7 - gate_on_bit9) * 1e12
echo "skew_on_bit7_ps = $&skew_on_7"
let skew_on_8 = (gate_on_bit8 - gate_on_bit9) * 1e12
echo "skew_on_bit8_ps = $&skew_on_8"

* delay off
meas tran gate_off_bit0 when v(xdac.xslice.gp0)=v(xdac.xslice.gn0) td=$&off_edge
meas tran gate_off_bit1 when v(xdac.xslice.gp1)=v(xdac.xslice.gn1) td=$&off_edge
meas tran gate_off_bit2 when v(xdac.xslice.gp2)=v(xdac.xslice.gn2) td=$&off_edge
meas tran gate_off_bit3 when v(xdac.xslice.gp3)=v(xdac.xslice.gn3) td=$&off_edge
meas tran gate_off_bit4 when v(xdac.xslice.gp4)=v(xdac.xslice.gn4) td=$&off_edge
meas tran gate_off_bit5 when v(xdac.xslice.gp5)=v(xdac.xslice.gn5) td=$&off_edge
meas tran gate_off_bit6 when v(xdac.gp6_0)=v(xdac.gn6_0) td=$&off_edge
meas tran gate_off_bit7 when v(xdac.gp7_0)=v(xdac.gn7_0) td=$&off_edge
meas tran gate_off_bit8 when v(xdac.gp8_0)=v(xdac.gn8_0) td=$&off_edge
meas tran gate_off_bit9 when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&off_edge

* skew against bit 9
let skew_off_0 = (gate_off_bit0 - gate_off_bit9) * 1e12
echo "skew_off_bit0_ps = $&skew_off_0"
let skew_off_1 = (gate_off_bit1 - gate_off_bit9) * 1e12
echo "skew_off_bit1_ps = $&skew_off_1"
let skew_off_2 = (gate_off_bit2 - gate_off_bit9) * 1e12
echo "skew_off_bit2_ps = $&skew_off_2"
let skew_off_3 = (gate_off_bit3 - gate_off_bit9) * 1e12
echo "skew_off_bit3_ps = $&skew_off_3"
let skew_off_4 = (gate_off_bit4 - gate_off_bit9) * 1e12
echo "skew_off_bit4_ps = $&skew_off_4"
let skew_off_5 = (gate_off_bit5 - gate_off_bit9) * 1e12
echo "skew_off_bit5_ps = $&skew_off_5"
let skew_off_6 = (gate_off_bit6 - gate_off_bit9) * 1e12
echo "skew_off_bit6_ps = $&skew_off_6"
let skew_off_7 = (gate_off_bit7 - gate_off_bit9) * 1e12
echo "skew_off_bit7_ps = $&skew_off_7"
let skew_off_8 = (gate_off_bit8 - gate_off_bit9) * 1e12
echo "skew_off_bit8_ps = $&skew_off_8"

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata glitch_delay.txt vd
.endc
.end
