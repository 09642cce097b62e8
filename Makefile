# drive-compass build and test

SHELL := bash
ROOT := $(abspath .)
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= $(or $(PYTHON_EXE),python3)
DESIGN := design/driver_2g4
BUILD := build

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

XSCHEM := xschem -n -s -q -x --rcfile $(ROOT)/$(DESIGN)/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

PAIR_RUN := $(BUILD)/run/pair_table

.PHONY: run pair-op study-pair study-trim study-output mc crossings test gnuplot setup kit netlist layout check-layout check-buses study-vcb study-supply study-saturation test-tcl test-python proof proof-thermal proof-thermal-2g4 count-tests signoff pending clean

# Remove a target whose recipe failed, so that a broken netlist or GDS
# never looks up to date on the next run
.DELETE_ON_ERROR:

# Extract at tt, compare the three configurations, plot them and size a cascode
run: gnuplot | kit
	tclsh bin/drive-compass compare --extract --corner tt --plot $(BUILD)/run/compare
	tclsh bin/drive-compass size --gain 16 --freq 2.4e9 --config cascode --folder $(BUILD)/run/size

# Print the pair's operating point at tt
pair-op: netlist | kit
	tclsh benches/pair_op.tcl $(BUILD)/netlist/cascode_pair.spice $(BUILD)/run/pair_op

# Tabulate the pair's wiring at tt, 27 C, schematic against extracted
study-pair: netlist layout
	@rm -rf $(PAIR_RUN) && mkdir -p $(PAIR_RUN)
	signoff sim signoff/driver_2g4.toml pair_sp --corner tt --at temp=27 --schematic || echo "study-pair: signoff sim reports a missed row or a failure"
	cp -r build/signoff/driver_2g4.sim.pair_sp/spec/pair_sp/tt_temp_27.0 $(PAIR_RUN)/schematic
	signoff sim signoff/driver_2g4.toml pair_sp --corner tt --at temp=27 || echo "study-pair: signoff sim reports a missed row or a failure"
	cp -r build/signoff/driver_2g4.sim.pair_sp/spec/pair_sp/tt_temp_27.0 $(PAIR_RUN)/extracted
	tclsh benches/pair_table.tcl $(PAIR_RUN)/schematic $(PAIR_RUN)/extracted

# Tabulate the untrimmed gain and the held-code drift over the corners
study-trim: netlist | kit
	tclsh benches/trim_table.tcl $(BUILD)/netlist/driver_2g4.spice $(BUILD)/run/trim_table

# Tabulate OP1dB against supply current for the class-A and pull-down stages
JOBS ?= 4
study-output: netlist | kit
	tclsh benches/output_study.tcl $(BUILD)/run/output_study $(JOBS)

# Run N mismatch samples at tt, 27 C, each at its own trim code, and tabulate them
N ?= 200
mc: netlist | kit
	tclsh benches/monte_carlo.tcl $(N)

# Run the sp and lsig benches at the resistor and transistor crossings
crossings: netlist | kit
	tclsh benches/crossings.tcl $(BUILD)/run/crossings

# Build everything, run every suite and the whole sign-off
test: setup netlist layout check-layout check-buses test-tcl test-python proof proof-thermal-2g4 count-tests signoff pending

# Install gnuplot from Debian when it is missing
gnuplot:
	@command -v gnuplot > /dev/null || { echo "setup: installing gnuplot-nox"; \
		apt-get install -y -q gnuplot-nox > /dev/null 2>&1 || { apt-get update -q > /dev/null && apt-get install -y -q gnuplot-nox > /dev/null; }; }
	@command -v gnuplot > /dev/null || { echo "setup: gnuplot is missing and could not be installed"; exit 1; }

# Install what the tests use when it is missing
setup: gnuplot
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c 'import scipy' 2>/dev/null || $(PYTHON) -m pip install --quiet scipy
	@$(PYTHON) -c 'import skrf' 2>/dev/null || $(PYTHON) -m pip install --quiet scikit-rf
	@$(PYTHON) -c 'import klayout.db' || { echo "setup: $(PYTHON) has no klayout module"; exit 1; }

# Stop before any tool when the kit is missing
kit:
	@test -n "$(PDK_ROOT)" || { echo "kit: PDK_ROOT is unset, so the ihp-sg13g2 kit can't be found"; exit 1; }
	@test -d "$(KIT)" || { echo "kit: PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2"; exit 1; }

# Netlist the schematics with xschem
netlist: $(BUILD)/netlist/cascode_pair.spice $(BUILD)/netlist/driver_2g4.spice

# The block netlist carries the pair's subcircuit from its schematic
$(BUILD)/netlist/driver_2g4.spice: $(DESIGN)/cascode_pair.sch $(DESIGN)/cascode_pair.sym

# xschem can exit 0 without a netlist or with a missing symbol written into
# it, so the rule checks for both. It runs with a home folder of its own,
# because xschem needs HOME/.xschem.
$(BUILD)/netlist/%.spice: $(DESIGN)/%.sch $(DESIGN)/sizes.tcl $(DESIGN)/xschemrc | kit
	@mkdir -p $(dir $@) $(BUILD)/xschem_home/.xschem
	@echo "netlist: $<"
	@rm -f $@
	@cd $(dir $@) && HOME=$(ROOT)/$(BUILD)/xschem_home $(XSCHEM) -o $(ROOT)/$(dir $@) -N $(notdir $@) $(ROOT)/$< > $(ROOT)/$@.log 2>&1 \
		|| { echo "netlist: xschem failed on $<, see $@.log"; grep -s -m 3 'IS MISSING' $(ROOT)/$@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist: xschem reports a missing symbol in $@"; grep -m 3 'IS MISSING' $@; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist: no .subckt $* in $@"; exit 1; }

# Draw the layouts with Magic
layout: $(BUILD)/gds/cascode_pair.gds

# Write the HBT devices of more than one stripe from the kit's PCell
HBT_CELLS := $(BUILD)/gds/hbt_cells
$(HBT_CELLS).gds: $(DESIGN)/hbt_cells.py $(DESIGN)/sizes.tcl | kit
	@mkdir -p $(dir $@)
	@echo "layout: HBT cells from the kit's PCell"
	@rm -f $@ $(HBT_CELLS).tcl
	$(PYTHON) $(DESIGN)/hbt_cells.py $@ $(HBT_CELLS).tcl \
		$$(echo 'source $(DESIGN)/sizes.tcl; puts $$::sizes::ce_nx' | tclsh) > $(HBT_CELLS).log 2>&1 \
		|| { tail -20 $(HBT_CELLS).log; exit 1; }

$(BUILD)/gds/%.gds: $(DESIGN)/%_layout.tcl $(DESIGN)/sizes.tcl $(HBT_CELLS).gds | kit
	@mkdir -p $(dir $@) $(BUILD)/magic/$*
	@echo "layout: $<"
	@rm -f $@
	cd $(BUILD)/magic/$* && PROJECT_ROOT=$(ROOT) GDS_OUT=$(ROOT)/$@ HBT_CELLS=$(ROOT)/$(HBT_CELLS) \
		$(MAGIC) $(ROOT)/$< > layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; exit 1; }

# Run the project's own layout rules
check-layout: layout
	$(PYTHON) checks/layout_rules.py $(BUILD)/gds/cascode_pair.gds --cell cascode_pair

# Measure the pair's bus resistance, which signoff's extraction leaves out
check-buses: layout setup
	$(PYTHON) checks/bus_resistance.py $(BUILD)/gds/cascode_pair.gds --cell cascode_pair --json $(BUILD)/bus_resistance.json

# Study the common-mode impedance into the CB base node
study-vcb: netlist
	tclsh benches/vcb_common_mode.tcl $(BUILD)/netlist/cascode_pair.spice $(BUILD)/run/vcb_common_mode

# Study the supply impedance that the block's decoupling leaves
study-supply: netlist
	tclsh benches/supply_impedance.tcl $(BUILD)/netlist/driver_2g4.spice $(BUILD)/run/supply_impedance

# Study where one npn13G2 enters quasi-saturation
study-saturation: | kit
	tclsh benches/quasi_saturation.tcl $(BUILD)/run/quasi_saturation

# Run the Tcl suites, keeping the runner's lines for the count
test-tcl: netlist
	@mkdir -p $(BUILD)/tests
	tclsh tests/all.tcl | tee $(BUILD)/tests/tcltest.out; exit $${PIPESTATUS[0]}

# Run the Python suites, printing each test's progress as it runs
test-python: setup
	@mkdir -p $(BUILD)/tests
	$(PYTHON) -m pytest -v -s --junitxml=$(BUILD)/tests/pytest.xml tests

# Prove the tool's MSG and MAG against the kit's ngspice data
proof: setup | kit
	$(PYTHON) verify/proof.py

# Prove the thermal branch against transient Y-parameters at 2.4 GHz
proof-thermal-2g4: setup | kit
	$(PYTHON) verify/thermal_proof.py --freq 2.4e9

# Prove it at every frequency from 0.1 to 5 GHz
proof-thermal: setup | kit
	$(PYTHON) verify/thermal_proof.py

# Count the Tcl and Python tests of this run
count-tests: test-tcl test-python
	@$(PYTHON) tests/count_tests.py $(BUILD)/tests/tcltest.out $(BUILD)/tests/pytest.xml

# Run the whole sign-off
# Print the time of each bench even when a check fails
signoff: netlist layout
	@status=0; signoff run signoff/driver_2g4.toml || status=$$?; \
		echo "signoff: time of each command bench"; \
		tclsh benches/bench_times.tcl $(BUILD)/signoff/driver_2g4/spec || status=1; \
		exit $$status

# Print the open items
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
