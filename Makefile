# lewsc build: xschem netlists, the sequencer image, the main bench and the project checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lewsc_tgate lewsc_caps lewsc_ota lewsc_bias lewsc_clkgen lewsc_test
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SYMBOLS := $(wildcard xschem/*.sym)
SCHEMATICS := $(wildcard xschem/*.sch)
CONFIG := signoff/lewsc.toml

.DELETE_ON_ERROR:
.PHONY: all netlists rtl response test signoff check sweeps rules crossings mismatch compare modechange

# main job: the response bench at the typical corner
all: response

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and can cut a
# netlist short when many start at once unless undo stays in memory. Each netlist carries
# its children (lewsc_tgate in most), so it depends on every schematic. xschem writes no
# parameters on a top-level .subckt line, so every copy of lewsc_tgate gets its fingers
# default here.
build/xschem/%.spice: $(SCHEMATICS) $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@! grep -i -E "not found|error|unable" build/xschem/$*.log
	sed -i 's/^\.subckt lewsc_tgate a b ck ckb vdd vss$$/& fingers=1/' $@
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

# Both configurations, then the analysis CPU time of every simulation that they ran. The wake
# bench includes the routed sequencer, so the flow runs first. signoff takes every core, with the
# rows in the lock's order, longest bench first.
SIGNOFF_JOBS ?= $(shell nproc)
signoff: netlists rtl layout flow
	signoff run signoff/lewsc_ota.toml -j $(SIGNOFF_JOBS)
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)
	python3 benches/cputime.py build/signoff
	cat build/flow/time.log

# Sequencer through the stock OpenROAD flow, then its gate-level SPICE netlist
.PHONY: flow
flow: build/flow/lewsc_sequencer.spice

build/flow/lewsc_sequencer.spice: rtl/lewsc_sequencer.sv $(wildcard flow/*)
	@mkdir -p build/flow
	/usr/bin/time -o build/flow/time.log -f "flow: wall %e s, user %U s, sys %S s" \
	  flow/run.sh > build/flow/run.log 2>&1 || (tail -40 build/flow/run.log; exit 1)
	python3 flow/netlist.py

rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/lewsc_ota.gds

check: test rules signoff

# own benches that no locked row uses, kept out of CI
sweeps: netlists rtl
	signoff sim $(CONFIG) tgate_length --corner slow
	for corner in tt slow fast; do signoff sim $(CONFIG) clkgen --corner $$corner || exit 1; done
	signoff sim $(CONFIG) seqdemo --corner tt

# A 10 kHz tone through a change of fsel from 1 to 0, and the same tone at fsel = 0, at tt
modechange: netlists rtl layout
	signoff sim $(CONFIG) modechange --corner tt --out build/modechange/change
	signoff sim $(CONFIG) modechange --corner tt --at t_change=100n --out build/modechange/reference

# Crossings of the ranges beyond the three corners, each block's shortest bench once. A missed
# row is printed and the next corner still runs; the target fails at the end.
CROSSINGS := benches/crossings.toml
JOBS ?= 4
crossings: netlists rtl layout
	@status=0; \
	for corner in ss_lv_hot ff_lv_hot ff_hv_cold ss_lv_cold_bcs ff_hv_hot_wcs; do \
	  signoff sim $(CROSSINGS) switch otanoise stability clkgen wake --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || status=1; \
	done; \
	for corner in sf_lv_cold fs_lv_cold; do \
	  signoff sim $(CROSSINGS) switch clkgen --corner $$corner -j $(JOBS) --out build/crossings/$$corner || status=1; \
	done; \
	exit $$status

# 20 fixed-seed mismatch samples at tt
MISMATCH := clkgen.pre_cycles clkgen.nonoverlap_ns wake.pre_cycles wake.cm_error_mv wake.wake_us otanoise.offset_mv
mismatch: netlists rtl layout
	signoff sim $(CONFIG) wake clkgen otanoise --corner tt --samples 20 -j $(JOBS) --out build/mismatch
	python3 benches/spread.py build/mismatch $(MISMATCH)

# The shortened whole-filter benches against waits of 130 us, at tt and over dcgain's 20 samples
compare: netlists rtl layout
	signoff sim $(CONFIG) dcgain --corner tt --at settle=130u -j $(JOBS) --out build/compare/dcgain_long
	signoff sim $(CONFIG) response --corner tt --at settle=130u --out build/compare/response_long
	signoff sim $(CONFIG) teststep --corner tt --at ncycles=130 --out build/compare/teststep_long
	signoff sim $(CONFIG) dcgain response teststep --corner tt -j $(JOBS) --out build/compare/short
	python3 benches/compare.py build/compare

# OTA layout: Magic draws it, then the GDS gets the EXTBlock that Magic leaves off rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout extract layout-plot

layout: build/layout/lewsc_ota.gds build/layout/lewsc_ota.spice

build/layout/lewsc_ota.gds: layout/lewsc_ota.tcl layout/finish.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lewsc_ota.tcl < /dev/null > build/layout/lewsc_ota.log 2>&1
	@! grep -i "error" build/layout/lewsc_ota.log
	$(PYTHON_EXE) layout/finish.py $@

# our own extraction for simulation: one device per schematic transistor, wiring capacitance kept
extract: build/layout/lewsc_ota.spice

build/layout/lewsc_ota.spice: build/layout/lewsc_ota.gds layout/extract.tcl layout/netlist.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@! grep -i "error" build/layout/extract.log
	$(PYTHON_EXE) layout/netlist.py build/layout/lewsc_ota.magic.spice $@

layout-plot: build/layout/lewsc_ota.gds
	$(PYTHON_EXE) layout/plot.py $< doc/lewsc_ota_layout.png
