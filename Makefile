# una-bated build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
comma := ,

CELLS := bitcell sense_vdd sense_gnd flag_latch bias precharge write_driver sense_amp
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := rtl/una_bated_cal.sv rtl/una_bated_cal_cosim.sv
COSIM := $(BUILD)/una_bated_cal_cosim.so
BENCH_LOGIC := $(BUILD)/macro_bench.so $(BUILD)/ripple_bench.so
# every configuration in signoff/, but not the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages live in a venv inside the build; benches and tests find it first on PATH
VENV := $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlists logic logic-test test pytest signoff macro threshold-sweep plots crossings clean \
	layout layout-drc layout-klayout layout-abut layout-png

all: venv netlists logic layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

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

logic: $(COSIM) $(BENCH_LOGIC)

# build the logic for d_cosim. vlnggen names its output after a source ending
# in .v, so a .sv top comes out as .so. Verilator sorts ports by width only, so
# the order of the generated port lists is checked against the wrapper's.
COSIM_INPUTS := control_in din wmask fp fn
COSIM_OUTPUTS := control_out d wm tp_63_48 tp_47_32 tp_31_16 tp_15_0 tn_63_48 tn_47_32 tn_31_16 tn_15_0
$(COSIM): $(RTL)
	@rm -rf $(BUILD)/vlnggen && mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- -y ../../rtl ../../rtl/una_bated_cal_cosim.sv > vlnggen.log 2>&1
	@test -f $(BUILD)/vlnggen/.so || { echo "vlnggen built nothing, see $(BUILD)/vlnggen/vlnggen.log"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' $(BUILD)/vlnggen/_obj_dir/inputs.h | xargs)" = "$(COSIM_INPUTS)" \
		|| { echo "d_cosim input order differs from rtl/una_bated_cal_cosim.sv"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' $(BUILD)/vlnggen/_obj_dir/outputs.h | xargs)" = "$(COSIM_OUTPUTS)" \
		|| { echo "d_cosim output order differs from rtl/una_bated_cal_cosim.sv"; exit 1; }
	cp $(BUILD)/vlnggen/.so $@

# The whole-core benches cosimulate the logic together with their own
# sequence, because ngspice loads only one Verilator model per run.
BENCH_INPUTS := control_in fp fn
macro_OUTPUTS := control_out d wm tp_63_48 tp_47_32 tp_31_16 tp_15_0 tn_63_48 tn_47_32 tn_31_16 tn_15_0
ripple_OUTPUTS := control_out ripple_out d wm tp_63_48 tp_47_32 tp_31_16 tp_15_0 tn_63_48 tn_47_32 tn_31_16 tn_15_0
$(BUILD)/%_bench.so: benches/drivers/%_bench.sv benches/drivers/%_driver.sv rtl/una_bated_cal.sv
	@rm -rf $(BUILD)/vlnggen-$* && mkdir -p $(BUILD)/vlnggen-$*
	cd $(BUILD)/vlnggen-$* && ngspice vlnggen -- -y ../../rtl -y ../../benches/drivers ../../$< > vlnggen.log 2>&1
	@test -f $(BUILD)/vlnggen-$*/.so || { echo "vlnggen built nothing, see $(BUILD)/vlnggen-$*/vlnggen.log"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' $(BUILD)/vlnggen-$*/_obj_dir/inputs.h | xargs)" = "$(BENCH_INPUTS)" \
		|| { echo "d_cosim input order of $* differs from benches/drivers/$*_bench.sv"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' $(BUILD)/vlnggen-$*/_obj_dir/outputs.h | xargs)" = "$($*_OUTPUTS)" \
		|| { echo "d_cosim output order of $* differs from benches/drivers/$*_bench.sv"; exit 1; }
	cp $(BUILD)/vlnggen-$*/.so $@

# quick self-checking test of the calibration logic in Verilator
logic-test: $(BUILD)/logic-test/una_bated_cal_tb
	$<

$(BUILD)/logic-test/una_bated_cal_tb: tests/logic/una_bated_cal_tb.sv rtl/una_bated_cal.sv
	@mkdir -p $(@D)
	verilator --binary --timing -j 2 --top-module una_bated_cal_tb -Mdir $(@D)/obj -o ../una_bated_cal_tb \
		$^ > $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }

test: all pytest logic-test signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, then show what is still open. A whole-core run
# holds 4.2 to 4.6 GB, mostly the kit's per-instance models, so at most four run
# at once on a 23 GB machine (five would need about 22 GB).
SIGNOFF_JOBS ?= 4
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the main job: the whole macro at the typical corner
macro: all
	signoff sim signoff/una_bated.toml macro --corner tt

# Threshold of every code of both sensing cells at each corner, with the upset
# bench for the smallest drops, outside CI and through the sign-off's models
SWEEP_CORNERS := tt ss ff sf fs
SWEEP_JOBS ?= 4
threshold-sweep: all
	@rm -rf $(BUILD)/sweeps && mkdir -p $(BUILD)/sweeps
	printf '%s\n' $(foreach corner,$(SWEEP_CORNERS),"threshold_vdd $(corner)" "threshold_gnd $(corner)") \
		| xargs -P $(SWEEP_JOBS) -L 1 sh -c 'echo "sweep: $$0 at $$1"; signoff sim benches/sweeps/sweeps.toml $$0 \
		--corner $$1 --samples 0 --out $(BUILD)/sweeps/$$0-$$1 > $(BUILD)/sweeps/$$0-$$1.log 2>&1'
	@# signoff sim exits 1 when a row is missed; the plot fails on any figure it needs that is missing
	-signoff sim signoff/una_bated.toml upset --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --samples 0 \
		-j $(SWEEP_JOBS) --out $(BUILD)/sweeps/upset > $(BUILD)/sweeps/upset.log 2>&1

# plots for the documents, outside CI; matplotlib goes into the build venv only here
plots: threshold-sweep
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements-plots.txt
	$(PYTHON) doc/plots/threshold.py $(BUILD)/sweeps doc/threshold.png

# each block's shortest bench at the crossings of the range, outside CI; CROSSINGS_BENCHES
# names benches to run again alone, keeping the other rows of doc/crossings.rst
crossings: all
	$(PYTHON) benches/sweeps/crossings.py $(SWEEP_JOBS) $(CROSSINGS_BENCHES)

# Column layout, drawn by a Magic script into the build. The script catches its
# own Tcl errors and prints FAILED, because Magic exits 0 after one.
# Magic crashes with no HOME, so it gets the build's own, as xschem does.
MAGIC := HOME=$(abspath $(BUILD)/home) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout
LAYOUT_CELL ?= column_array
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

layout: $(LAYOUT)/drawn

# Schematics for LVS: a sensing cell's netlist with the dummies at the ends
# of its unit rows, which netgen keeps
DUMMY_CELLS := sense_vdd sense_gnd
LVS_NETLISTS := $(DUMMY_CELLS:%=$(BUILD)/lvs/%.spice)

$(BUILD)/lvs/%.spice: $(BUILD)/netlist/%.spice layout/%.dummies
	@mkdir -p $(@D)
	awk -v dummies=layout/$*.dummies '/^\*\*\.ends/ {while ((getline line < dummies) > 0) print line} {print}' $< > $@

# turn an xschem netlist into a plain subcircuit
SUBCKT := sed -e '/^\.end$$/d' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/'

# column_core over its leaves, without the estimated wire loads that the
# layout replaces
$(BUILD)/lvs/column_core.spice: spice/column_core.spice $(BUILD)/netlist/bitcell.spice $(BUILD)/netlist/flag_latch.spice $(LVS_NETLISTS)
	@mkdir -p $(@D)
	$(SUBCKT) $(filter-out spice/%,$^) > $@
	awk '/^\* estimated wire loads/ {skip = 1} /^\.ends/ {skip = 0} !skip' $< >> $@

# the bias as a subcircuit that the column's own deck includes, since the
# column's configuration lists only the drawn cell
$(BUILD)/bench/bias.spice: $(BUILD)/netlist/bias.spice
	@mkdir -p $(@D)
	$(SUBCKT) $< > $@

$(LAYOUT)/drawn: layout/column_core.tcl $(NETLISTS) $(LVS_NETLISTS) $(BUILD)/lvs/column_core.spice $(BUILD)/bench/bias.spice | $(BUILD)/home/.xschem
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) ../../layout/column_core.tcl </dev/null > draw.log 2>&1
	@! grep -q '^FAILED' $(LAYOUT)/draw.log || { grep '^FAILED' $(LAYOUT)/draw.log; exit 1; }
	@grep '^drawing' $(LAYOUT)/draw.log
	touch $@

# Magic's full rules; fails unless the count is zero
layout-drc: layout
	cd $(LAYOUT) && CELL=$(LAYOUT_CELL) $(MAGIC) ../../layout/drc.tcl </dev/null > drc-$(LAYOUT_CELL).log 2>&1
	@grep -A3 '^rule \|^FAILED' $(LAYOUT)/drc-$(LAYOUT_CELL).log || true
	@grep '^drc ' $(LAYOUT)/drc-$(LAYOUT_CELL).log
	@grep -q '^drc $(LAYOUT_CELL): 0$$' $(LAYOUT)/drc-$(LAYOUT_CELL).log

# Magic's full rules on a row of four copies, mirrored at both ends
layout-abut: layout
	cd $(LAYOUT) && CELL=$(LAYOUT_CELL) $(MAGIC) ../../layout/abut.tcl </dev/null > abut-$(LAYOUT_CELL).log 2>&1
	@grep -A3 '^rule \|^FAILED' $(LAYOUT)/abut-$(LAYOUT_CELL).log || true
	@grep '^abut ' $(LAYOUT)/abut-$(LAYOUT_CELL).log
	@grep -q '^abut $(LAYOUT_CELL): 0$$' $(LAYOUT)/abut-$(LAYOUT_CELL).log

# the kit's KLayout deck on one thread; it prints no total, so the items are counted
layout-klayout: layout
	cd $(LAYOUT) && CELL=$(LAYOUT_CELL) $(MAGIC) ../../layout/gds.tcl </dev/null > gds-$(LAYOUT_CELL).log 2>&1
	klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $(LAYOUT))/$(LAYOUT_CELL).gds -rd top_cell=$(LAYOUT_CELL) \
		-rd report=$(abspath $(LAYOUT))/$(LAYOUT_CELL).lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
		> $(LAYOUT)/klayout-$(LAYOUT_CELL).log 2>&1
	@count=$$(grep -c '<item>' $(LAYOUT)/$(LAYOUT_CELL).lyrdb); echo "klayout $(LAYOUT_CELL): $$count items"; \
		grep -o "<category>'[^<]*" $(LAYOUT)/$(LAYOUT_CELL).lyrdb | sort | uniq -c | sed "s/<category>//"; \
		test $$count -eq 0

# picture of the column for the documents, from the GDS that layout-klayout writes
layout-png:
	$(MAKE) layout-klayout LAYOUT_CELL=column_core
	klayout -zz -r doc/plots/column_core.py -rd gds=$(abspath $(LAYOUT))/column_core.gds -rd png=$(abspath doc)/column_core.png

clean:
	rm -rf $(BUILD)
