current_design calibration

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# every crossing to and from the analog blocks is a sky130_fd_sc_hd__buf_2
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# hit, elapsed and cal_en are asynchronous and pass a synchroniser, and rst_n only clears the
# reset synchroniser, so the budgets below only bound the wires and crossing buffers: 30% of the
# period on each side, with the fastest change right at the clock. They count from the mean
# clock arrival at the registers, which follows the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
