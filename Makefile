# WILCA build

PYTHON ?= python3
BUILD := build

.PHONY: all ctrl layout layout_picture setup sine test signoff clean

all: ctrl layout

# Controller for ngspice's d_cosim
ctrl: $(BUILD)/ctrl/wilca_ctrl.vvp

$(BUILD)/ctrl/wilca_ctrl.vvp: rtl/wilca_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Drawn core from its generator
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py
	$(PYTHON) layout/core.py

# Picture of the drawn core for the documents
layout_picture:
	$(PYTHON) layout/core.py --picture

# Python packages of the benches and tests
setup:
	$(PYTHON) -m pip install -r requirements.txt

# Main job: the whole converter at the typical corner, with its spectrum
SINE_RUN := $(BUILD)/signoff/wilca.sim.sine/spec/sine/tt
sine: all
	signoff sim signoff/wilca.toml sine --corner tt
	$(PYTHON) bench/sine_plot.py $(SINE_RUN)/samples.txt doc/sine_spectrum.png "whole converter on transistors, tt"

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wilca.toml

clean:
	rm -rf $(BUILD)
