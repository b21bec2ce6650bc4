* slice.sp   timing slice alone at the 63 to 0 step, buffers in
* ============================================================================
* slice.sp   timing slice alone at the 63 to 0 step, buffers in
* ============================================================================
* The six bits of the slice are fed as in the DAC, through level shifters,
* the clock buffers and the bias generator, and switch cascoded kit sources
* into the loaded outputs. Codes 0, 63 and 0 are applied half a nanosecond
* after the rising clock edges, as the control logic would, and the buffers
* are in for the last step only. The figure is the skew of bits 0 to 4
* against bit 5 at their half transfer, weighted by their units.
.include $ROOT/benches/operating_point.inc
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/build/netlist/clock_buffer.spice
.include $ROOT/build/netlist/bias_gen.spice

* ----------------------------------------------------------------------------
* Clock, data and bypass at 1.2 V
* ----------------------------------------------------------------------------
* Code 63 is registered at the edge of 15 ns and code 0 with the buffers in at
* the edge of 35 ns. The slice switches after the falling edges that follow.
.param data_up   = 15.5n
.param data_down = 35.5n
.csparam carry_edge = 35n
.csparam carry_end  = 48n
.csparam stop_time  = 48n
Vclk  clk_source  vss pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)
Rclk  clk_source  clk {source_ohm}
Vrst  rst_source  vss pwl(0 0 2n 0 2.1n {vddd})
Rrst  rst_source  rst_n {source_ohm}
Vcode code_source vss pwl(0 0 {data_up} 0 {data_up+edge} {vddd} {data_down} {vddd} {data_down+edge} 0)
Rcode code_source code {source_ohm}
Vdly  dly_source  vss pwl(0 0 {data_down} 0 {data_down+edge} {vddd*delay_on})
Rdly  dly_source  dly {source_ohm}
Vrange range_source vss {vddd*range_hi}
Rrange range_source range {source_ohm}

* ----------------------------------------------------------------------------
* Level shifters, clock buffers and bias
* ----------------------------------------------------------------------------
xls0   code  d0  db0   vddd vdda vss level_shifter
xls1   code  d1  db1   vddd vdda vss level_shifter
xls2   code  d2  db2   vddd vdda vss level_shifter
xls3   code  d3  db3   vddd vdda vss level_shifter
xls4   code  d4  db4   vddd vdda vss level_shifter
xls5   code  d5  db5   vddd vdda vss level_shifter
xlsen  dly   en  enb   vddd vdda vss level_shifter
xlsclk clk   clkls clklsb vddd vdda vss level_shifter
xlsrng range range_h rangeb_h vddd vdda vss level_shifter
xlsrst rst_n rstn_h  rst_h  vddd vdda vss level_shifter
xclk1 clkls  clkm   vdda vss clock_buffer
xclk2 clkm   clkhv  vdda vss clock_buffer
xclk3 clklsb clkbm  vdda vss clock_buffer
xclk4 clkbm  clkhvb vdda vss clock_buffer
xbias iref range_h rangeb_h vbp vcas viso vdda vss bias_gen

* ----------------------------------------------------------------------------
* Cascoded sources of bits 0 to 5
* ----------------------------------------------------------------------------
* One kit instance of 2^k units each, as the array's sources and cascodes.
xsource0  c0 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=1
xcascode0 s0 vcas c0  vdda sg13_hv_pmos w=1u l=0.5u m=1
xsource1  c1 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=2
xcascode1 s1 vcas c1  vdda sg13_hv_pmos w=1u l=0.5u m=2
xsource2  c2 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=4
xcascode2 s2 vcas c2  vdda sg13_hv_pmos w=1u l=0.5u m=4
xsource3  c3 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=8
xcascode3 s3 vcas c3  vdda sg13_hv_pmos w=1u l=0.5u m=8
xsource4  c4 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=16
xcascode4 s4 vcas c4  vdda sg13_hv_pmos w=1u l=0.5u m=16
xsource5  c5 vbp  vdda vdda sg13_hv_pmos w=2u l=4u m=32
xcascode5 s5 vcas c5  vdda sg13_hv_pmos w=1u l=0.5u m=32

* ----------------------------------------------------------------------------
* Slice and loads
* ----------------------------------------------------------------------------
xslice d0 d1 d2 d3 d4 d5 clkhv clkhvb rstn_h en enb vctrl
+ s0 s1 s2 s3 s4 s5 outp outn vbp viso vdda vss timing_slice
* clock nets to ten flip-flops and level-shifter outputs, as in the DAC
cw_clk  clkhv  vss 30f
cw_clkb clkhvb vss 30f
cw_rstn rstn_h vss 30f
cw_d0 d0 vss 10f
cw_d1 d1 vss 10f
cw_d2 d2 vss 10f
cw_d3 d3 vss 10f
cw_d4 d4 vss 10f
cw_d5 d5 vss 10f
Rloadp outp vss {load_ohm}
Cloadp outp vss {load_farad}
Rloadn outn vss {load_ohm}
Cloadn outn vss {load_farad}

.control
save outp outn s0 s5
+ xslice.xsw0_xp xslice.xsw0_xn xslice.xsw1_xp xslice.xsw1_xn xslice.xsw2_xp xslice.xsw2_xn
+ xslice.xsw3_xp xslice.xsw3_xn xslice.xsw4_xp xslice.xsw4_xn xslice.xsw5_xp xslice.xsw5_xn
+ xslice.gp0 xslice.gn0 xslice.gp1 xslice.gn1 xslice.gp2 xslice.gn2 xslice.gp3 xslice.gn3 xslice.gp4 xslice.gn4 xslice.gp5 xslice.gn5
tran 10p $&stop_time 0 20p
meas tran gate_bit0 when v(xslice.gp0)=v(xslice.gn0) td=$&carry_edge
meas tran volts_bit0 find v(xslice.gp0) when v(xslice.gp0)=v(xslice.gn0) td=$&carry_edge
let time_bit0 = (gate_bit0 - $&carry_edge) * 1e9
echo "gate_time_bit0_ns = $&time_bit0"
echo "gate_volts_bit0 = $&volts_bit0"
meas tran gate_bit1 when v(xslice.gp1)=v(xslice.gn1) td=$&carry_edge
meas tran volts_bit1 find v(xslice.gp1) when v(xslice.gp1)=v(xslice.gn1) td=$&carry_edge
let time_bit1 = (gate_bit1 - $&carry_edge) * 1e9
echo "gate_time_bit1_ns = $&time_bit1"
echo "gate_volts_bit1 = $&volts_bit1"
meas tran gate_bit2 when v(xslice.gp2)=v(xslice.gn2) td=$&carry_edge
meas tran volts_bit2 find v(xslice.gp2) when v(xslice.gp2)=v(xslice.gn2) td=$&carry_edge
let time_bit2 = (gate_bit2 - $&carry_edge) * 1e9
echo "gate_time_bit2_ns = $&time_bit2"
echo "gate_volts_bit2 = $&volts_bit2"
meas tran gate_bit3 when v(xslice.gp3)=v(xslice.gn3) td=$&carry_edge
meas tran volts_bit3 find v(xslice.gp3) when v(xslice.gp3)=v(xslice.gn3) td=$&carry_edge
let time_bit3 = (gate_bit3 - $&carry_edge) * 1e9
echo "gate_time_bit3_ns = $&time_bit3"
echo "gate_volts_bit3 = $&volts_bit3"
meas tran gate_bit4 when v(xslice.gp4)=v(xslice.gn4) td=$&carry_edge
meas tran volts_bit4 find v(xslice.gp4) when v(xslice.gp4)=v(xslice.gn4) td=$&carry_edge
let time_bit4 = (gate_bit4 - $&carry_edge) * 1e9
echo "gate_time_bit4_ns = $&time_bit4"
echo "gate_volts_bit4 = $&volts_bit4"
meas tran gate_bit5 when v(xslice.gp5)=v(xslice.gn5) td=$&carry_edge
meas tran volts_bit5 find v(xslice.gp5) when v(xslice.gp5)=v(xslice.gn5) td=$&carry_edge
let time_bit5 = (gate_bit5 - $&carry_edge) * 1e9
echo "gate_time_bit5_ns = $&time_bit5"
echo "gate_volts_bit5 = $&volts_bit5"

* half transfer of each bit
meas tran split_bit0 when v(xslice.xsw0_xp)=v(xslice.xsw0_xn) td=$&carry_edge
meas tran split_bit1 when v(xslice.xsw1_xp)=v(xslice.xsw1_xn) td=$&carry_edge
meas tran split_bit2 when v(xslice.xsw2_xp)=v(xslice.xsw2_xn) td=$&carry_edge
meas tran split_bit3 when v(xslice.xsw3_xp)=v(xslice.xsw3_xn) td=$&carry_edge
meas tran split_bit4 when v(xslice.xsw4_xp)=v(xslice.xsw4_xn) td=$&carry_edge
meas tran split_bit5 when v(xslice.xsw5_xp)=v(xslice.xsw5_xn) td=$&carry_edge
let skew0 = (split_bit0 - split_bit5) * 1e12
let skew1 = (split_bit1 - split_bit5) * 1e12
let skew2 = (split_bit2 - split_bit5) * 1e12
let skew3 = (split_bit3 - split_bit5) * 1e12
let skew4 = (split_bit4 - split_bit5) * 1e12
echo "skew_bit0_ps = $&skew0"
echo "skew_bit1_ps = $&skew1"
echo "skew_bit2_ps = $&skew2"
echo "skew_bit3_ps = $&skew3"
echo "skew_bit4_ps = $&skew4"

* skew area against bit 5
* Each unit that switches t late leaves t times the 0.4 mV step of one unit
* in the high range, so the skews weighted by units give the glitch area
* that the slice alone adds at the carry.
let unit_ps = skew0 + 2 * skew1 + 4 * skew2 + 8 * skew3 + 16 * skew4
let skew_area = abs(unit_ps) * 0.4e-3
echo "skew_area_pvs = $&skew_area"

* source-node rise
meas tran base0 find v(s0) at=$&carry_edge
meas tran peak0 max v(s0) from=$&carry_edge to=$&carry_end
let rise0 = peak0 - base0
echo "source_rise_bit0_v = $&rise0"
meas tran base5 find v(s5) at=$&carry_edge
meas tran peak5 max v(s5) from=$&carry_edge to=$&carry_end
let rise5 = peak5 - base5
echo "source_rise_bit5_v = $&rise5"
.endc
.end
