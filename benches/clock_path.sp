* clock_path.sp   clock shifter and buffers to ten re-timing flip-flops
* ============================================================================
* clock_path.sp   clock shifter and buffers to ten re-timing flip-flops
* ============================================================================
* The clock pin, its level shifter and the two buffer chains of the DAC, each
* chain loaded by the ten flip-flops and the wire that it drives there.

.param source_ohm = 50
.param wire_farad = 30f
.param slice_farad = 6f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvss  vss  0   0
Vvdda vdda vss {vdd}
Vvddd vddd vss {vddd}

* ----------------------------------------------------------------------------
* Clock pin
* ----------------------------------------------------------------------------
* Rising edges at 5, 15 and 25 ns, falling edges at 10 and 20 ns.
Vclk clk_source vss pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_source clk {source_ohm}

* ----------------------------------------------------------------------------
* Shifter and buffers
* ----------------------------------------------------------------------------
xlsclk clk    clkls   clklsb   vddd vdda vss level_shifter
xclk1  clkls  clkm    vdda vss clock_buffer
xclk2  clkm   clkhv   vdda vss clock_buffer
xclk3  clklsb clkbm   vdda vss clock_buffer
xclk4  clkbm  clkhvb  vdda vss clock_buffer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Wire across the ten flip-flops, and the slice's own run to six of them
cw_clk     clkhv  vss {wire_farad}
cw_clkb    clkhvb vss {wire_farad}
cw_slice   clkhv  vss {slice_farad}
cw_sliceb  clkhvb vss {slice_farad}
Rdata vss data {source_ohm}
xff0 data clkhv clkhvb vdda q0 qb0 vdda vss retime_ff
xff1 data clkhv clkhvb vdda q1 qb1 vdda vss retime_ff
xff2 data clkhv clkhvb vdda q2 qb2 vdda vss retime_ff
xff3 data clkhv clkhvb vdda q3 qb3 vdda vss retime_ff
xff4 data clkhv clkhvb vdda q4 qb4 vdda vss retime_ff
xff5 data clkhv clkhvb vdda q5 qb5 vdda vss retime_ff
xff6 data clkhv clkhvb vdda q6 qb6 vdda vss retime_ff
xff7 data clkhv clkhvb vdda q7 qb7 vdda vss retime_ff
xff8 data clkhv clkhvb vdda q8 qb8 vdda vss retime_ff
xff9 data clkhv clkhvb vdda q9 qb9 vdda vss retime_ff

.csparam half_vdda = {vdd/2}
.csparam half_vddd = {vddd/2}
.csparam supply_vdda = {vdd}

.control
save clk clkls clkhv clkhvb
tran 10p 30n

* edges of the pin and of the shifter, second period
meas tran pin_rise when v(clk)=$&half_vddd rise=1 td=14n
meas tran pin_fall when v(clk)=$&half_vddd fall=1 td=19n
meas tran shifter_rise when v(clkls)=$&half_vdda rise=1 td=$&pin_rise
meas tran shifter_fall when v(clkls)=$&half_vdda fall=1 td=$&pin_fall
let shifter_rise_ns = (shifter_rise - pin_rise) * 1e9
let shifter_fall_ns = (shifter_fall - pin_fall) * 1e9
echo "shifter_rise_ns = $&shifter_rise_ns"
echo "shifter_fall_ns = $&shifter_fall_ns"

* clock and its complement at the flip-flops
meas tran clock_rise when v(clkhv)=$&half_vdda rise=1 td=$&pin_rise
meas tran clock_fall when v(clkhv)=$&half_vdda fall=1 td=$&pin_fall
meas tran clockb_fall when v(clkhvb)=$&half_vdda fall=1 td=$&pin_rise
meas tran clockb_rise when v(clkhvb)=$&half_vdda rise=1 td=$&pin_fall
let clock_rise_ns = (clock_rise - pin_rise) * 1e9
let clock_fall_ns = (clock_fall - pin_fall) * 1e9
let clockb_fall_ns = (clockb_fall - pin_rise) * 1e9
let clockb_rise_ns = (clockb_rise - pin_fall) * 1e9
echo "clock_rise_ns = $&clock_rise_ns"
echo "clock_fall_ns = $&clock_fall_ns"
echo "clockb_fall_ns = $&clockb_fall_ns"
echo "clockb_rise_ns = $&clockb_rise_ns"

* skew of the pair and duty cycle at the flip-flops
let pair_skew_rise_ps = (clock_rise - clockb_fall) * 1e12
let pair_skew_fall_ps = (clock_fall - clockb_rise) * 1e12
let clock_duty_pct = (clock_fall - clock_rise) / 10e-9 * 100
echo "pair_skew_rise_ps = $&pair_skew_rise_ps"
echo "pair_skew_fall_ps = $&pair_skew_fall_ps"
echo "clock_duty_pct = $&clock_duty_pct"

* settled levels
meas tran clock_high find v(clkhv) at=19.5n
meas tran clock_low find v(clkhv) at=24.5n
meas tran clockb_high find v(clkhvb) at=24.5n
meas tran clockb_low find v(clkhvb) at=19.5n
let clock_high_fraction = clock_high / $&supply_vdda
let clock_low_fraction = clock_low / $&supply_vdda
let clockb_high_fraction = clockb_high / $&supply_vdda
let clockb_low_fraction = clockb_low / $&supply_vdda
echo "clock_high_fraction = $&clock_high_fraction"
echo "clock_low_fraction = $&clock_low_fraction"
echo "clockb_high_fraction = $&clockb_high_fraction"
echo "clockb_low_fraction = $&clockb_low_fraction"
.endc
.end
