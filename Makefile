# ALKID build, tests and sign-off

PYTHON ?= build/venv/bin/python
BUILD := build

.PHONY: all rtl layout plots demo test signoff crossings records datasheet clean

all: rtl layout flow

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/alkid_seq.vvp

$(BUILD)/rtl/alkid_seq.vvp: rtl/alkid_seq.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# ROUTED SEQUENCER
# The supply deck runs this netlist on the kit's standard-cell SPICE. The folder flow/ shares the
# target's name, so the target is phony.
.PHONY: flow
flow: $(BUILD)/flow/alkid_seq_cells.spice

$(BUILD)/flow/alkid_seq_cells.spice: rtl/alkid_seq.sv scripts/flow.py flow/alkid_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl
	python3 scripts/flow.py --netlist $@

# CORE LAYOUT
# KLayout runs the kit's PCells one at a time, in one process.
layout: $(BUILD)/layout/alkid_core.gds

$(BUILD)/layout/alkid_core.gds: scripts/layout/alkid_core.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<
	test -s $@

# PLOTS FOR THE DOCS
# The layout picture is committed with its generator.
plots: doc/core_layout.png

doc/core_layout.png: $(BUILD)/layout/alkid_core.gds scripts/layout/plot_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout/plot_core.py

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(PYTHON)

# MAIN JOB
demo: rtl layout $(PYTHON)
	$(PYTHON) scripts/demo.py

# TESTS
test: rtl $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: rtl layout flow $(PYTHON)
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

# MODEL RECORDS AND DATASHEET, OUTSIDE CI
# The records run the model with parameters from the model and noise benches at typical and
# write doc/model_records.csv; the false-wake record of 10^6 frames takes most of their time.
# The datasheet's table and curves read those records and the last whole sign-off run.
records: rtl layout
	python3 scripts/records.py

datasheet: doc/model_records.csv $(PYTHON)
	$(PYTHON) scripts/datasheet.py

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: rtl layout
	python3 scripts/crossings.py -j 2

clean:
	rm -rf $(BUILD)
