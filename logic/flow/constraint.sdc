# ============================================================================
# constraint.sdc   timing of the delay-control logic at 100 MS/s
# ============================================================================
current_design ratiosteer_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clock_period  10.0
set input_delay   2.0
set output_delay  7.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The master latches close on the falling edge, 5 ns after the launch, and
# the level shifters take up to 1.5 ns, so the outputs must settle within
# 3 ns of the rising edge. That is 7 ns of output delay.
set data_inputs [list [get_ports rst_n] [get_ports dly_on] [get_ports din*]]
set_input_delay  $input_delay  -clock clk $data_inputs
set_output_delay $output_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load         0.010                           [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
