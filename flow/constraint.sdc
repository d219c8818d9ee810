current_design sequencer

# 5.263 MHz from the bench
set clk_period 190.0
create_clock -name clk -period $clk_period [get_ports clk]

# inputs and outputs, a fifth of the period outside
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
