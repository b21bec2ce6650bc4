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


.control
save outp outn xdac.vbp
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

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settling.txt vd
.endc
.end
