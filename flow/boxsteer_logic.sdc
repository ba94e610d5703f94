# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set clock_period [get_property [get_clocks clk] period]

# The flow sources this file again once the tree is built, and create_clock above
# clears the propagated flag there.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The block's clk lags the IP's clk pin by the clock buffer's delay (0.089 ns fast,
# 0.170 ns slow), and d may change that long before the block's edge for zero hold
# at the pins. set_input_delay takes no corner in OpenSTA. The hold bound therefore
# takes the slow delay and the setup bound the fast one, the worse case for each.
set clock_buffer_fast 0.089
set clock_buffer_slow 0.170
set setup_at_pins 3.0
set data_inputs [get_ports {d[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_input_delay -clock clk -max [expr {$clock_period - $setup_at_pins - $clock_buffer_fast}] $data_inputs
set_input_delay -clock clk -min [expr {-$clock_buffer_slow}] $data_inputs

# OUTPUTS
# The cells sample row, col and lsb on the falling edge, half a period after the
# register, and need 1.0 ns for their decode and latch setup.
set decode_outputs [get_ports {row[*] col[*] lsb[*]}]
set_output_delay -clock clk -clock_fall -max 1.0 $decode_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $decode_outputs
set_load 0.050 [get_ports {row[*]}]
set_load 0.030 [get_ports {col[*] lsb[*]}]
