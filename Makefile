# ALKID build, tests and sign-off

PYTHON ?= build/venv/bin/python
BUILD := build

.PHONY: all rtl layout plots demo test signoff crossings clean

all: rtl layout

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/alkid_seq.vvp

$(BUILD)/rtl/alkid_seq.vvp: rtl/alkid_seq.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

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

signoff: rtl layout $(PYTHON)
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: rtl layout
	python3 scripts/crossings.py -j 2

clean:
	rm -rf $(BUILD)
