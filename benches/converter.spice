* converter, sequencer and bench sources shared by convert and calibrate
.include spice/swecyc_adc.spice
.include benches/references.spice

.param period = 833.333n
.param half = {period / 2}
.param edge = 1n
.param lead = 50n
.param sequencer_delay = 1n

* clock edge n after reset (n = 1, 2, ...) rises at lead + (n + 1) period
vclock clock_source 0 pulse(0 {vdd} lead edge edge 'half - edge' period)
xrclock clock_source clk sky130_fd_pr__res_generic_po w=1 l=4
* reset rises while the clock is low
vreset reset_source 0 pwl(0 0 'lead + 1.75 * period' 0 'lead + 1.75 * period + edge' {vdd})
xrreset reset_source rst_n sky130_fd_pr__res_generic_po w=0.5 l=10
vpairs pairs_source 0 {vdd}
xrpairs pairs_source cal_pairs0 sky130_fd_pr__res_generic_po w=0.5 l=10
xrpairs_high cal_pairs1 0 sky130_fd_pr__res_generic_po w=0.5 l=10
vinp inp_source 0 0.8
vinn inn_source 0 0.8
einp inp_drive inp_source input_source 0 0.5
einn inn_drive inn_source input_source 0 -0.5
xrinp inp_drive vinp sky130_fd_pr__res_generic_po w=0.5 l=10
xrinn inn_drive vinn sky130_fd_pr__res_generic_po w=0.5 l=10

xdut vinp vinn vrefp vcm vrefn ibias clk load force force_up dp dn vdd 0 swecyc_adc

* the column logic (one sequencer and the calibrator) under d_cosim; its outputs
* reach the converter through 500 ohm
ainputs [clk rst_n cal_start 0 0 cal_pairs1 cal_pairs0 dp dn]
+ [clk_d rst_n_d cal_start_d pairs3_d pairs2_d pairs1_d pairs0_d dp_d dn_d] to_digital
* one threshold: a band between two would pass X, which Verilog takes as a clock edge
.model to_digital adc_bridge in_low='0.5 * vdd' in_high='0.5 * vdd' rise_delay=1p fall_delay=1p
asequencer [clk_d rst_n_d cal_start_d pairs3_d pairs2_d pairs1_d pairs0_d dp_d dn_d]
+ [load_d force_d force_up_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_valid_d radix17_d radix16_d radix15_d radix14_d radix13_d radix12_d radix11_d radix10_d radix9_d
+ radix8_d radix7_d radix6_d radix5_d radix4_d radix3_d radix2_d radix1_d radix0_d cal_done_d cal_error_d] sequencer
* ngspice lowercases sim_args: the deck links the image into its own folder first
.model sequencer d_cosim simulation="ivlng" sim_args=["swecyc_logic.vvp"] delay={sequencer_delay}
aoutputs [load_d force_d force_up_d] [load_drive force_drive force_up_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xrload load_drive load sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce force_drive force sky130_fd_pr__res_generic_po w=0.5 l=10
xrforce_up force_up_drive force_up sky130_fd_pr__res_generic_po w=0.5 l=10
