* range.sp   full scale of both ranges at DC
* ============================================================================
* range.sp   full scale of both ranges at DC
* ============================================================================
* Full scale is the outp current with every bit on less that with every bit
* off, so the bleed currents cancel.
.include $ROOT/benches/operating_point.inc
.param range_level = 1
.include $ROOT/benches/dc_core.inc
.csparam supply_vdda = {vdd}
.csparam supply_vddd = {vddd}

.control
op
let amps = i(vampp)
set off_hi = $&amps
alter vgp0 = 0
alter vgn0 = $&supply_vdda
alter vgp1 = 0
alter vgn1 = $&supply_vdda
alter vgp2 = 0
alter vgn2 = $&supply_vdda
alter vgp3 = 0
alter vgn3 = $&supply_vdda
alter vgp4 = 0
alter vgn4 = $&supply_vdda
alter vgp5 = 0
alter vgn5 = $&supply_vdda
alter vgp6 = 0
alter vgn6 = $&supply_vdda
alter vgp7 = 0
alter vgn7 = $&supply_vdda
alter vgp8 = 0
alter vgn8 = $&supply_vdda
alter vgp9 = 0
alter vgn9 = $&supply_vdda
op
let amps = i(vampp)
set on_hi = $&amps

* low range
alter vrange = 0
op
let amps = i(vampp)
set on_lo = $&amps
alter vgp0 = $&supply_vdda
alter vgn0 = 0
alter vgp1 = $&supply_vdda
alter vgn1 = 0
alter vgp2 = $&supply_vdda
alter vgn2 = 0
alter vgp3 = $&supply_vdda
alter vgn3 = 0
alter vgp4 = $&supply_vdda
alter vgn4 = 0
alter vgp5 = $&supply_vdda
alter vgn5 = 0
alter vgp6 = $&supply_vdda
alter vgn6 = 0
alter vgp7 = $&supply_vdda
alter vgn7 = 0
alter vgp8 = $&supply_vdda
alter vgn8 = 0
alter vgp9 = $&supply_vdda
alter vgn9 = 0
op
let amps = i(vampp)
set off_lo = $&amps

let fs_hi_ma = ($on_hi - $off_hi) * 1e3
let fs_lo_ma = ($on_lo - $off_lo) * 1e3
let fs_ratio = fs_lo_ma / fs_hi_ma
echo "fs_hi_ma = $&fs_hi_ma"
echo "fs_lo_ma = $&fs_lo_ma"
echo "fs_ratio = $&fs_ratio"
.endc
.end
