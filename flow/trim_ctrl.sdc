# trim_ctrl on lclk
# The flow's synthesis reads clk_period by name.
# lclk runs at 1 MHz and the select lines have the rest of phase 1 (over 450 ns) to reach the
# switches, so a 10 ns period leaves wide margin and still times every path in earnest.
set clk_period 10.0
set io_delay 2.0

create_clock -name lclk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks lclk]

set_input_delay $io_delay -clock lclk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock lclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
