# CLOCK
# The platform takes the synthesis delay target from the line that sets clk_period.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
# Every port is driven and loaded by a kit buffer like those that drive the pixels' bus.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# The host launches the requests and range on the rising edge, and their buffer and line get a
# fifth of the period like the outputs.
set requests [get_ports {frame read range}]
set_input_delay -max [expr {$clk_period / 5}] -clock clk $requests
set_input_delay -min 0.0 -clock clk $requests

# rst_n is asynchronous, so its release is bounded but has no hold check. A release close to a
# clock edge is harmless while frame and read are low at the first rising edge after it: every
# register's next state is then its reset value.
set_max_delay [expr {$clk_period / 10}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The bus buffer and the bus line get a fifth of the period to settle. st_int leaves on the falling
# edge, so it must reach its port within 30 ns.
set_output_delay -max [expr {$clk_period / 5}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
