# una-bated build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := bitcell sense_vdd sense_gnd flag_latch bias precharge write_driver sense_amp
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := rtl/una_bated_cal.sv rtl/una_bated_cal_cosim.sv
COSIM := $(BUILD)/una_bated_cal_cosim.so
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists logic test pytest signoff macro clean

all: netlists logic

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, so give it one inside the build
$(BUILD)/home/.xschem:
	mkdir -p $@

# netlist one leaf cell; xschem exits non-zero even on success, so the output is checked instead
$(BUILD)/netlist/%.spice: xschem/%.sch | $(BUILD)/home/.xschem
	@mkdir -p $(@D)
	@rm -f $@
	-HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory' -o $(abspath $(@D)) $(abspath $<) > $(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*, see $(BUILD)/netlist/$*.log"; rm -f $@; exit 1; }

logic: $(COSIM)

# build the logic for d_cosim; vlnggen leaves the shared object in the current folder
$(COSIM): $(RTL)
	@mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen $(abspath rtl/una_bated_cal_cosim.sv)
	cp $(BUILD)/vlnggen/una_bated_cal_cosim.so $@

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# run every configuration whole, then show what is still open
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the main job: the whole macro at the typical corner
macro: all
	signoff sim signoff/una_bated.toml macro --corner tt

clean:
	rm -rf $(BUILD)
