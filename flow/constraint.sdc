# ==============================================================================
# constraint.sdc : clock, ports and derate of the logic
# ==============================================================================

current_design liaripple_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The samplers' SR latches are settled 1.5 ns after the rising edge for 1 mV
# of overdrive or more, and the word register takes them at the falling
# edge. The earliest change follows the fastest decision.
set_input_delay -clock clk -max 1.5 [get_ports {ph[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {ph[*]}]

set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asynchronous and enters through the two-stage synchroniser, so it
# keeps a bound of one period on its way in and no hold or removal check.
# Its input delay only gives the path a start.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
