* settling.sp   full-scale steps up and down
* ============================================================================
* settling.sp   full-scale steps up and down
* ============================================================================
.include $ROOT/benches/operating_point.inc
.include $ROOT/benches/whole_dac.inc
.include $ROOT/benches/stimulus/settling.inc

Vdly   dly_source   vss {vddd}
Rdly   dly_source   dly_on {source_ohm}
Vrange range_source vss {vddd*range_hi}
Rrange range_source range  {source_ohm}


* ----------------------------------------------------------------------------
* Off-going gate of bit 9
* ----------------------------------------------------------------------------
* Bit 9 keeps less than 0.5 LSB in its off-going switch once that gate passes
* 1.35 V. The time from the gate crossing to that point is printed for each
* step, beside the kick that the measure takes from the output.

.control
save outp outn xdac.vbp xdac.gp9_0 xdac.gn9_0
* Steps of up to 100 ps keep the run short, and the levels need no finer grid.
tran 20p $&stop_time 0 100p
meas tran vbp_start find v(xdac.vbp) at=$&window_start
meas tran vbp_stop find v(xdac.vbp) at=$&drift_stop

* bias drift
let drift_uv = abs(vbp_stop - vbp_start) * 1e6
if drift_uv > 20
  echo "error: source gate line drifted $&drift_uv uV over the measured window"
  quit 1
end
echo "bias_drift_uv = $&drift_uv"

* off-going gate of bit 9
meas tran cross_up when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&up_edge
meas tran off_up when v(xdac.gn9_0)=1.35 rise=1 td=$&up_edge
meas tran cross_down when v(xdac.gp9_0)=v(xdac.gn9_0) td=$&down_edge
meas tran off_down when v(xdac.gp9_0)=1.35 rise=1 td=$&down_edge
let off_up_ps = (off_up - cross_up) * 1e12
let off_down_ps = (off_down - cross_down) * 1e12
echo "gate_off_up_ps = $&off_up_ps"
echo "gate_off_down_ps = $&off_down_ps"

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settling.txt vd
.endc
.end
