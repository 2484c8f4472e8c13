current_design calibration
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
