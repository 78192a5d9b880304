CORE_LEAVES := build/xschem/swecyc_ota.spice build/xschem/swecyc_cmfb.spice build/xschem/swecyc_caps.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout lvs pex layout-png

layout: build/gds/swecyc_core.gds

build/gds/swecyc_core.gds: layout/swecyc_core.tcl
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null
	@grep 'DRC errors' build/layout/magic.log
	@test -s $@

# the LVS schematic: the core and its leaves without their estimated wire loads
build/lvs/swecyc_core.spice: spice/swecyc_core.spice $(CORE_LEAVES)
	@mkdir -p build/lvs
	cat $(CORE_LEAVES) $< | grep -vi '^cwire_' > $@

lvs: build/gds/swecyc_core.gds build/lvs/swecyc_core.spice
	signoff extract signoff/core.toml swecyc_core --out build/layout/lvs

pex: build/gds/swecyc_core.gds build/lvs/swecyc_core.spice
	signoff run signoff/core.toml --only pex,spec --out build/layout/pex

layout-png: build/gds/swecyc_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/swecyc_core_layout.png

# the core's sign-off needs both before any signoff run
all: layout build/lvs/swecyc_core.spice
