# WILCA build

PYTHON ?= python3
BUILD := build

.PHONY: all ctrl layout layout_picture setup sine test signoff crossed clean

all: ctrl layout

# Controller for ngspice's d_cosim
ctrl: $(BUILD)/ctrl/wilca_ctrl.vvp

$(BUILD)/ctrl/wilca_ctrl.vvp: rtl/wilca_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Drawn core from its generator
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py circuits/delay_line.sp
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

# Crossed corners, outside CI
# One short bench of each block at each corner of signoff/crossed.toml, nominal devices only.
CROSSED_CORNERS := ss_low_hot,ff_low_hot,ff_high_cold,ss_fast_passives,ff_slow_passives,sf,fs
CROSSED_BENCHES := bootstrap cdac comparator sar_logic wakeup delay standby
crossed: all
	signoff sim signoff/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 4 --out $(BUILD)/signoff/crossed

clean:
	rm -rf $(BUILD)
