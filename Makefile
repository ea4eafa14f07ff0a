# BRACE build and sign-off

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := brace_unit brace_switch brace_clock brace_latch brace_bias brace_load
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
GENERATED := xschem/brace_unit.sch xschem/brace_switch.sch spice/brace_array.spice \
	benches/function_stimulus.inc benches/power_stimulus.inc benches/static_decoder.inc \
	benches/inl_walk.inc benches/testmode_walk.inc

.PHONY: all views netlists generated test signoff check sequencing linearity linearity-typ clean

all: views signoff

check: views test signoff

views: generated netlists logic

netlists: $(NETLISTS)

generated: $(GENERATED)

# committed views written by the project's own generators
xschem/brace_unit.sch xschem/brace_switch.sch &: brace/sizing.py brace/hv_pmos_corners.csv
	$(PYTHON) -m brace.sizing

spice/brace_array.spice: brace/array.py
	$(PYTHON) -m brace.array

benches/function_stimulus.inc benches/power_stimulus.inc benches/static_decoder.inc benches/inl_walk.inc benches/testmode_walk.inc &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# xschem needs a .xschem folder in HOME, and memory undo so parallel runs don't collide
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

test: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/brace.toml

# power sequencing at typical, too long for CI; its figures are recorded in doc/runs.md
sequencing: views
	signoff sim runs/brace-long.toml sequencing_vdd_first --corner typ
	signoff sim runs/brace-long.toml sequencing_vddl_first --corner typ

# INL and test-mode walks, about 40 min a run (doc/cpu.md): the rows' own 20 samples at their corners,
# about 8.5 hours on 8 cores as estimated from one run of each, or one run of each at typ without
# mismatch; results go in doc/runs.md
linearity: views
	signoff sim runs/brace-long.toml inl testmode

linearity-typ: views
	signoff sim runs/brace-long.toml inl testmode --corner typ --samples 0

clean:
	rm -rf $(BUILD)

# block recipes kept beside their sources
include $(wildcard mk/*.mk)
