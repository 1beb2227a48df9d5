# kosa_cal: 32 kHz clock, 5% derate

set clk_period 31250.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_1/A] 0] capacitance] [all_outputs]

# asynchronous inputs
set_input_delay -max $io_delay -clock clk [get_ports {comp rst_n}]
set_input_delay -min 0 -clock clk [get_ports {comp rst_n}]

# comp changes at any time and only reaches the synchroniser flop (sample). Its path, input
# delay included, is bounded by one period without the clock tree.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports comp]
# comp is unrelated to clk and a second flop resolves sample, so a hold check has no meaning.
set_false_path -hold -from [get_ports comp]

# rst_n is released at any time and clears every flop asynchronously. Its release is bounded by
# half a period because change_fall is clocked on the falling edge.
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from [get_ports rst_n]
# An asynchronous release has no removal check.
set_false_path -hold -from [get_ports rst_n]

set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
