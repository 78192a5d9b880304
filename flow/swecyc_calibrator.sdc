current_design swecyc_calibrator

set period 833.333
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# the wires to the columns
set_load 0.05 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the columns' ports: each end gets 40 % of the period, the wires across the
# array the rest
set inputs [get_ports {rst_n request[*] pairs[*] delta[*] take[*]}]
set_input_delay {*}$outside -max [expr {0.6 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.6 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs
