* linearity.sp   bit currents one at a time
* ============================================================================
* linearity.sp   bit currents one at a time
* ============================================================================
.include $ROOT/benches/operating_point.inc
.param range_level = {range_hi}
.include $ROOT/benches/dc_core.inc
.csparam supply_vdda = {vdd}

.control
op
let i_off = i(vampp)
echo "i_off = $&i_off" > currents.txt
alter vgp0 = 0
alter vgn0 = $&supply_vdda
op
let i_bit0 = i(vampp)
echo "i_bit0 = $&i_bit0" >> currents.txt
alter vgp0 = $&supply_vdda
alter vgn0 = 0
alter vgp1 = 0
alter vgn1 = $&supply_vdda
op
let i_bit1 = i(vampp)
echo "i_bit1 = $&i_bit1" >> currents.txt
alter vgp1 = $&supply_vdda
alter vgn1 = 0
alter vgp2 = 0
alter vgn2 = $&supply_vdda
op
let i_bit2 = i(vampp)
echo "i_bit2 = $&i_bit2" >> currents.txt
alter vgp2 = $&supply_vdda
alter vgn2 = 0
alter vgp3 = 0
alter vgn3 = $&supply_vdda
op
let i_bit3 = i(vampp)
echo "i_bit3 = $&i_bit3" >> currents.txt
alter vgp3 = $&supply_vdda
alter vgn3 = 0
alter vgp4 = 0
alter vgn4 = $&supply_vdda
op
let i_bit4 = i(vampp)
echo "i_bit4 = $&i_bit4" >> currents.txt
alter vgp4 = $&supply_vdda
alter vgn4 = 0
alter vgp5 = 0
alter vgn5 = $&supply_vdda
op
let i_bit5 = i(vampp)
echo "i_bit5 = $&i_bit5" >> currents.txt
alter vgp5 = $&supply_vdda
alter vgn5 = 0
alter vgp6 = 0
alter vgn6 = $&supply_vdda
op
let i_bit6 = i(vampp)
echo "i_bit6 = $&i_bit6" >> currents.txt
alter vgp6 = $&supply_vdda
alter vgn6 = 0
alter vgp7 = 0
alter vgn7 = $&supply_vdda
op
let i_bit7 = i(vampp)
echo "i_bit7 = $&i_bit7" >> currents.txt
alter vgp7 = $&supply_vdda
alter vgn7 = 0
alter vgp8 = 0
alter vgn8 = $&supply_vdda
op
let i_bit8 = i(vampp)
echo "i_bit8 = $&i_bit8" >> currents.txt
alter vgp8 = $&supply_vdda
alter vgn8 = 0
alter vgp9 = 0
alter vgn9 = $&supply_vdda
op
let i_bit9 = i(vampp)
echo "i_bit9 = $&i_bit9" >> currents.txt
alter vgp9 = $&supply_vdda
alter vgn9 = 0
.endc
.end
