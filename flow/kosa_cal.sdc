# kosa_cal: 32 kHz clock, 5% derate

set clk_period 31250.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_1/A] 0] capacitance] [all_outputs]

# comp is asynchronous and only reaches the synchroniser flop (sample)
set_input_delay -max $io_delay -clock clk [get_ports comp]
set_input_delay -min 0 -clock clk [get_ports comp]

# rst_n is an asynchronous reset, checked for recovery and removal
set_input_delay -max $io_delay -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
