* power.sp   supply power with every bit toggling
* ============================================================================
* power.sp   supply power with every bit toggling
* ============================================================================
.include $ROOT/benches/operating_point.inc
.include $ROOT/benches/whole_dac.inc
.include $ROOT/benches/stimulus/power.inc

Vdly   dly_source   vss {vddd}
Rdly   dly_source   dly_on {source_ohm}
Vrange range_source vss {vddd*range_hi}
Rrange range_source range  {source_ohm}


.csparam half_vdd = {vdd/2}
.csparam expected_swing_mv = {2*341*iref_amps/32*(1+3*range_hi)*load_ohm*1e3}
.csparam supply_vdda = {vdd}
.csparam supply_vddd = {vddd}

.control
save outp outn xdac.vbp vvdda#branch vvddd#branch
* Steps of up to 100 ps keep the run short, and the levels need no finer grid.
tran 20p $&stop_time 0 100p
* Every period switches here, so the source gate line is averaged over the
* first and last periods of the window, since two instants would read its
* ripple of up to 0.5 mV and not its drift.
meas tran vbp_first avg v(xdac.vbp) from=$&power_start to=$&power_first_end
meas tran vbp_last avg v(xdac.vbp) from=$&power_last_start to=$&power_stop
meas tran vdda_amps avg i(Vvdda) from=$&power_start to=$&power_stop
meas tran vddd_amps avg i(Vvddd) from=$&power_start to=$&power_stop

* output toggling
* Codes 341 and 682 lie 341 LSB apart, 136.4 mV of differential output in
* the high range. A swing more than 2% off means that some bit of weight 8
* or more did not toggle, and the power would then read low.
let toggle_first = window_start + 15e-9
let toggle_second = window_start + 25e-9
meas tran outp_first find v(outp) at=$&toggle_first
meas tran outn_first find v(outn) at=$&toggle_first
meas tran outp_second find v(outp) at=$&toggle_second
meas tran outn_second find v(outn) at=$&toggle_second
let swing_mv = abs((outp_second - outn_second) - (outp_first - outn_first)) * 1e3
let swing_error = abs(swing_mv / expected_swing_mv - 1)
if swing_error > 0.02
  echo "error: the output swung $&swing_mv mV against $&expected_swing_mv mV, so not every bit toggled"
  quit 1
end
echo "output_swing_mv = $&swing_mv"
let power_mw = -(vdda_amps * $&supply_vdda + vddd_amps * $&supply_vddd) * 1e3
echo "power_mw = $&power_mw"

* bias drift
let drift_uv = abs(vbp_last - vbp_first) * 1e6
if drift_uv > 20
  echo "error: source gate line drifted $&drift_uv uV over the measured window"
  quit 1
end
echo "bias_drift_uv = $&drift_uv"
.endc
.end
