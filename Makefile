# sram16x16 build targets

NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
BUILD := build

CTRL_SOURCES := rtl/sram_ctrl_cosim.sv rtl/sram_ctrl.sv
CTRL_COSIM := $(BUILD)/sram_ctrl_cosim.so
CTRL_COSIM_WORK := $(BUILD)/sram_ctrl_cosim

.PHONY: cosim clean

# Controller for d_cosim
cosim: $(CTRL_COSIM)

# The "--" stops ngspice from taking --top-module as its own option.
# vlnggen names the library after its first .v source, so our .sv sources
# leave it as a hidden ".so" in the work folder, and we move it from there.
$(CTRL_COSIM): $(CTRL_SOURCES)
	rm -rf $(CTRL_COSIM_WORK)
	mkdir -p $(CTRL_COSIM_WORK)
	cd $(CTRL_COSIM_WORK) && $(NGSPICE) -- $(VLNGGEN) --top-module sram_ctrl_cosim $(abspath $(CTRL_SOURCES)) < /dev/null > vlnggen.log 2>&1 || (tail -n 20 vlnggen.log; false)
	test -f $(CTRL_COSIM_WORK)/.so || (tail -n 20 $(CTRL_COSIM_WORK)/vlnggen.log; false)
	mv $(CTRL_COSIM_WORK)/.so $@

clean:
	rm -rf $(CTRL_COSIM_WORK) $(CTRL_COSIM)

# Generated netlist, cell states and stimulus
PYTHON ?= python3

.PHONY: generate test typical signoff check layout plots

generate:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_stimulus.py
	$(PYTHON) scripts/gen_margin_cells.py

# Measurement and controller tests
test: $(CTRL_COSIM)
	tests/run

# The whole macro at the typical corner, figures printed
typical: $(CTRL_COSIM) layout
	signoff sim signoff/sram16x16.toml macro_function --corner tt

# Drawn array; the GDS stays under build/
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := $(BUILD)/layout/sram_array.gds

layout:
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/sram_array.py $(LAYOUT_GDS)

# The datasheet's plots, from fresh runs under build/plots, outside CI.
# matplotlib comes from Debian's python3-matplotlib.
PLOT_PYTHON ?= /usr/bin/python3

plots: $(CTRL_COSIM) layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_GDS) doc/plots/sram_array_layout.png
	$(PLOT_PYTHON) scripts/plot_read_cycle.py
	$(PLOT_PYTHON) scripts/plot_margins.py $(CORES)
	$(PLOT_PYTHON) scripts/plot_supply.py $(CORES)

# The datasheet's read cycle and leakage table, outside CI
.PHONY: datasheet-runs
datasheet-runs: $(CTRL_COSIM) layout
	$(PLOT_PYTHON) scripts/datasheet_runs.py -j $(CORES)

# Both configurations side by side. Each log ends with the verdict line. The
# array's configuration is light and takes one core, the macro's the rest.
CORES := $(shell nproc)
MACRO_JOBS := $(shell n=$(CORES); test $$n -gt 2 && echo $$((n - 1)) || echo $$n)

signoff: $(CTRL_COSIM) layout
	mkdir -p $(BUILD)
	signoff run -j $(MACRO_JOBS) signoff/sram16x16.toml > $(BUILD)/signoff_sram16x16.log 2>&1 & macro=$$!; \
	signoff run -j 1 signoff/sram_array.toml > $(BUILD)/signoff_sram_array.log 2>&1 & array=$$!; \
	wait $$macro; macro_status=$$?; wait $$array; array_status=$$?; \
	cat $(BUILD)/signoff_sram16x16.log $(BUILD)/signoff_sram_array.log; \
	test $$macro_status -eq 0 && test $$array_status -eq 0

# Controller through the stock flow; results under build/flow
.PHONY: flow controller-stage controller-stage-table

flow:
	flow/run.sh

# The routed controller's clk to launch stage: its netlist from the flow's
# result, then its runs at every point of the macro benches and their table
controller-stage: flow
	$(PYTHON) scripts/controller_stage.py netlist
	$(MAKE) controller-stage-table

# The table alone, from the stage netlist in spice/, for a new point
controller-stage-table:
	$(PYTHON) scripts/controller_stage.py table -j $(CORES)

# Our own measurement of LU.a, LU.b and the wide-metal spacing rules on the array
.PHONY: rules

rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) sram_array

check: layout rules test signoff

# Schematic against extracted array at tt and ss, -20 C, outside CI
.PHONY: compare
compare: $(CTRL_COSIM) layout
	$(PYTHON) scripts/compare.py -j $(CORES)

# Each block's shortest bench where supply and temperature ranges cross,
# outside CI
.PHONY: crossings
crossings: $(CTRL_COSIM) layout
	$(PYTHON) scripts/crossings.py -j $(CORES)

# Controller benches in Icarus around the timed model
.PHONY: controller_bench controller_reset

controller_bench:
	mkdir -p $(BUILD)/controller_bench
	SIGNOFF_DIR=$(abspath $(BUILD))/controller_bench benches/icarus_bench.sh controller_bench failures | tee $(BUILD)/controller_bench.log
	grep -q '^failures = 0$$' $(BUILD)/controller_bench.log

controller_reset:
	mkdir -p $(BUILD)/controller_reset
	SIGNOFF_DIR=$(abspath $(BUILD))/controller_reset benches/icarus_bench.sh controller_reset unknown_outputs | tee $(BUILD)/controller_reset.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/controller_reset.log
