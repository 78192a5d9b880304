CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := swecyc_ota swecyc_cmfb swecyc_caps swecyc_switches swecyc_comparator swecyc_clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/rtl/swecyc_logic.vvp
LOGIC_RTL := rtl/swecyc_logic.sv rtl/swecyc_sequencer.sv rtl/swecyc_calibrator.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist rtl venv tb calibrate power model-sndr datasheet-plots review-timing crossings flow test pytest signoff clean
all: netlist rtl

netlist: $(NETLISTS)

# give xschem a home of its own: it can exit 1 with no netlist when HOME lacks .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^.subckt $*' $@

# one sequencer and the calibrator joined, for the decks' d_cosim
rtl: $(LOGIC)

$(LOGIC): $(LOGIC_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s swecyc_logic -o $@ $(LOGIC_RTL)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

RUNS := build/signoff/swecyc.sim

include layout/layout.mk

# print the bench's results whatever its rows, then leave with its status
tb calibrate: all venv
	@bench=$(if $(filter tb,$@),convert,calibrate); status=0; \
	signoff sim signoff/swecyc.toml $$bench --corner $(CORNER) || status=$$?; \
	cat $(RUNS).$$bench/spec/$$bench/$(CORNER)/post.log || status=1; \
	exit $$status

# power by block at CORNER, for the datasheet, outside CI
power: all
	signoff sim benches/power.toml power --corner $(CORNER) --out build/signoff/power
	@grep -E '^(core|switches|comparators|clkgen|references|bias|total)_mw = |^window_us = ' build/signoff/power/spec/power/$(CORNER)/run.log

# the model with its block parameters at CORNER, the 20 kHz tone and its spectrum
model-sndr: all venv
	signoff sim signoff/swecyc.toml model --corner $(CORNER) --samples 0
	@grep -E '^(sndr_db|sfdr_db|enob|match_error_mv|noise_estimate_uv) =' $(RUNS).model/spec/model/$(CORNER)/command.log
	$(PYTHON) -m swecyc.plots spectrum $(RUNS).model/spec/model/$(CORNER)/model.json build/model_sndr_$(CORNER).png $(CORNER)
	@echo "spectrum: build/model_sndr_$(CORNER).png"

# the datasheet's curves, drawn from the last make test
datasheet-plots: venv
	$(PYTHON) -m swecyc.plots datasheet build/signoff/swecyc/spec doc

# design review finding 1, outside CI: sequencer output delay 0 and 2 ns at the
# corners of the shortest and longest non-overlap, and the calibration input moved
# by 20 mV either way
review-timing: all venv
	for corner in ss ff_cold; do \
	  signoff sim signoff/swecyc.toml convert --corner $$corner --at sequencer_delay=1e-12,2e-9 || exit 1; \
	done
	signoff sim signoff/swecyc.toml calibrate --corner tt --at calibration_input=0.155,0.195

# each block's shortest bench at the crossings of the ranges that the five corners
# leave out, outside CI; the results are kept in the design review
CROSSING_BENCHES := startup switches comparator clkgen settle loop
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low,ff_passives_high
crossings: all venv
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
	signoff sim benches/crossings_headroom.toml ota_op --corner $(CROSSINGS) --out build/signoff/crossings_headroom

flow:
	bash flow/run.sh swecyc_sequencer build/flow/swecyc_sequencer
	bash flow/run.sh swecyc_calibrator build/flow/swecyc_calibrator

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all venv
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
