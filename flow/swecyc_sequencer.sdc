current_design swecyc_sequencer

set period 833.333
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# a control latch in the switches and its wire
set_load 0.02 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# analog share of the decisions: the comparators strobe at most 100 ns after
# p1 rises and decide within 5 ns, so dp and dn settle 150 ns after clk at the
# latest; their SR latch holds the old decision for at least 20 ns after clk
set_input_delay {*}$outside -max 150 [get_ports {dp dn}]
set_input_delay {*}$outside -min 20 [get_ports {dp dn}]

# analog share of the controls: the switches' latches close as p1 falls, half a
# period after clk, so the outputs must settle within 40 % of the period (duty
# cycle and non-overlap); the latches stay shut until after clk rises, so any
# change after the edge is safe
set_output_delay {*}$outside -max [expr {0.6 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# readout side and the calibrator's port: each end gets 40 % of the period, the
# wires across the array the rest
set_input_delay {*}$outside -max [expr {0.6 * $period}] \
  [get_ports {rst_n cal_start cal_pairs[*] shift ready weight[*] weight_error}]
set_input_delay {*}$outside -min 0 \
  [get_ports {rst_n cal_start cal_pairs[*] shift ready weight[*] weight_error}]
