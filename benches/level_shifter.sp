* level_shifter.sp   one data level shifter, delay and levels
* ============================================================================
* level_shifter.sp   one data level shifter, delay and levels
* ============================================================================
* The shifter is driven by the logic's flip-flop and loaded by a re-timing
* flip-flop's input and its 100 um wire, as code0 is in the DAC.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param source_ohm = 50
.param wire_farad = 10f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvss  vss  0   0
Vvdda vdda vss {vdd}
Vvddd vddd vss {vddd}

* ----------------------------------------------------------------------------
* Clock, reset and data at 1.2 V
* ----------------------------------------------------------------------------
* Rising clock edges at 5, 15, 25 and 35 ns. The flip-flop takes data 1 at
* 15 ns, 0 at 25 ns and 1 again at 35 ns.
Vclk clk_source vss pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_source clk {source_ohm}
Vrst rst_source vss pwl(0 0 2n 0 2.1n {vddd})
Rrst rst_source rst_n {source_ohm}
Vdin din_source vss pwl(0 0 12n 0 12.1n {vddd} 22n {vddd} 22.1n 0 32n 0 32.1n {vddd})
Rdin din_source din {source_ohm}

xflop code clk din rst_n vddd vss sg13g2_dfrbpq_1
xgate detect code vddd vddd vddd vddd vss sg13g2_nand4_1

* ----------------------------------------------------------------------------
* Shifter and its load
* ----------------------------------------------------------------------------
* The re-timing master is held transparent, as it is while clk is high, when
* its input sees the most charge.
xls   code out outb vddd vdda vss level_shifter
Cwire out vss {wire_farad}
Vhold hold_source vss {vdd}
Rhold hold_source clkhv {source_ohm}
Rlow  clkhvb vss {source_ohm}
xload out clkhv clkhvb vdda q qb vdda vss retime_ff

.csparam half_vdda = {vdd/2}
.csparam half_vddd = {vddd/2}
.csparam supply_vdda = {vdd}

.control
save code out
tran 10p 45n

* delays, input at half vddd to output at half vdda
meas tran in_fall when v(code)=$&half_vddd fall=1 td=24n
meas tran out_fall when v(out)=$&half_vdda fall=1 td=$&in_fall
meas tran in_rise when v(code)=$&half_vddd rise=1 td=34n
meas tran out_rise when v(out)=$&half_vdda rise=1 td=$&in_rise
let fall_ns = (out_fall - in_fall) * 1e9
let rise_ns = (out_rise - in_rise) * 1e9
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"

* settled levels, 9 ns after each output edge
meas tran out_low_v find v(out) at=34.5n
meas tran out_high_v find v(out) at=44.5n
let low_fraction = out_low_v / $&supply_vdda
let high_fraction = out_high_v / $&supply_vdda
echo "out_low_fraction = $&low_fraction"
echo "out_high_fraction = $&high_fraction"
.endc
.end
