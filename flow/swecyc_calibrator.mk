export DESIGN_NAME = swecyc_calibrator
export PLATFORM = sky130hd

flow_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(flow_folder)/../rtl/swecyc_calibrator.sv)
export SDC_FILE = $(flow_folder)/swecyc_calibrator.sdc
export SYNTH_HDL_FRONTEND = slang

# skip yosys's generic abc pass: its &fraig -x ran without end on the first
# sequencer's multipliers; the flow's own abc pass still maps the logic
export SYNTH_ARGS = -noabc

# the clock is slow: map for area, with the period in ps for abc
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 833333

export CORE_UTILIZATION = 40
# keep the pins on the die edge clear of the power stripes' via stacks at the
# core edge: with 1 um the met3 pins came within spacing of VSS
export CORE_MARGIN = 4

# free sites beside each cell ease pin access to the adder cells, and the one
# site at every legalisation also keeps conb_1 from breaking npc.2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# port delays count from the built tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_folder)/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)
