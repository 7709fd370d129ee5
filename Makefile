# lewsc build: xschem netlists, the sequencer image, the main bench and the project checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lewsc_tgate lewsc_caps lewsc_ota lewsc_bias lewsc_clkgen lewsc_test
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SYMBOLS := $(wildcard xschem/*.sym)
CONFIG := signoff/lewsc.toml

.DELETE_ON_ERROR:
.PHONY: all netlists rtl response test signoff check sweeps

# main job: the response bench at the typical corner
all: response

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and can cut a
# netlist short when many start at once unless undo stays in memory.
build/xschem/%.spice: xschem/%.sch $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@! grep -i -E "not found|error|unable" build/xschem/$*.log
	@grep -q "^\.ends" $@

# Icarus image of the test sequencer, which d_cosim loads in the benches
rtl: build/rtl/lewsc_sequencer.vvp

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

response: netlists rtl
	signoff sim $(CONFIG) response --corner tt

test:
	python3 -m unittest discover -s tests

signoff: netlists rtl
	signoff run $(CONFIG)

check: test signoff

# own benches that no locked row uses, kept out of CI
sweeps: netlists rtl
	signoff sim $(CONFIG) tgate_length --corner slow
	for corner in tt slow fast; do signoff sim $(CONFIG) clkgen --corner $$corner || exit 1; done
	signoff sim $(CONFIG) seqdemo --corner tt

# OTA layout: Magic draws it, then the GDS gets the EXTBlock that Magic leaves off rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-plot

layout: build/layout/lewsc_ota.gds

build/layout/lewsc_ota.gds: layout/lewsc_ota.tcl layout/finish.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lewsc_ota.tcl < /dev/null > build/layout/lewsc_ota.log 2>&1
	@! grep -i "error" build/layout/lewsc_ota.log
	$(PYTHON_EXE) layout/finish.py $@

layout-plot: build/layout/lewsc_ota.gds
	$(PYTHON_EXE) layout/plot.py $< doc/lewsc_ota_layout.png
