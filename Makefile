# ALKID build, tests and sign-off

PYTHON ?= build/venv/bin/python
BUILD := build

.PHONY: all rtl demo test signoff clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/alkid_seq.vvp

$(BUILD)/rtl/alkid_seq.vvp: rtl/alkid_seq.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(PYTHON)

# MAIN JOB
demo: rtl $(PYTHON)
	$(PYTHON) scripts/demo.py

# TESTS
test: rtl $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: rtl $(PYTHON)
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

clean:
	rm -rf $(BUILD)
