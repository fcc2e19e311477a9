current_design bamchanmux_ctrl

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Sourced again from the post-CTS step, where the tree is built and the new
# clock definition must be propagated once more.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
# The chip's own logic drives clk, sel and en, the comparator's NAND2 drives
# cmp, and every output meets a buf_1 interface cell beside the array.
set data_inputs [get_ports {sel[*] en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n sel[*] en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_load 0.02 [all_outputs]                 ;# buf_1 input and about 100 um of wire
set_max_transition 0.5 [current_design]

# CHANNEL ADDRESS AND ENABLE
# The benches change them half a period ahead of the edge. The minimum of 0
# allows a launch from the same rising edge, so hold is checked too.
set_input_delay -clock clk -max [expr {$clk_period / 2}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# ASYNCHRONOUS INPUTS
# cmp goes to the two-flop synchroniser and rst_n clears every register. Both
# change at any time, so each keeps only a bound on its wire and buffer delay.
# Only count[0] and the synchroniser's first stage can move on the first edge
# after rst_n rises, so a release inside a recovery window costs one cycle.
set async_inputs [get_ports {cmp rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# Every switch control and the trim code settle within 20 ns of the rising
# edge, far inside the settling budget of a dwell.
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
