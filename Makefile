# BRACE build and sign-off

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := brace_unit brace_switch brace_clock brace_latch brace_bias brace_load
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
GENERATED := xschem/brace_unit.sch xschem/brace_switch.sch spice/brace_array.spice spice/brace_static.spice \
	benches/function_stimulus.inc benches/power_stimulus.inc benches/static_decoder.inc \
	benches/inl_walk.inc benches/testmode_walk.inc benches/release_steps.inc benches/model_drive.inc \
	benches/static_drive.inc

.PHONY: all views netlists generated test signoff check sequencing crossed alternating-long linearity clean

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

spice/brace_static.spice: brace/static.py spice/brace_core.spice spice/brace_output.spice
	$(PYTHON) -m brace.static

benches/function_stimulus.inc benches/power_stimulus.inc benches/static_decoder.inc benches/inl_walk.inc \
  benches/testmode_walk.inc benches/release_steps.inc benches/model_drive.inc benches/static_drive.inc &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# xschem needs a .xschem folder in HOME, and memory undo so parallel runs don't collide
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

test: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/brace_array.toml
	signoff run signoff/brace_load.toml
	signoff run signoff/brace_output.toml
	signoff run signoff/brace.toml

# Runs too long for CI; their figures are recorded in doc/runs.md. Each writes its own folder under
# build/runs, and signoff sim runs the corners side by side.
RUNS := $(BUILD)/runs
CORNERS := typ,slow,slow_hot,fast
CROSSED := sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs

# power sequencing at every corner with VDD ramps of 10 us and 1 ms, VDD last with CLK stopped high,
# and a few mismatch samples of the fast ramp at typ
sequencing: views
	signoff sim runs/brace-long.toml sequencing_vdd_first sequencing_vddl_first --corner $(CORNERS) \
	  --samples 0 --at ramp=1e-5,1e-3 --out $(RUNS)/sequencing
	signoff sim runs/brace-long.toml sequencing_vddl_first --corner $(CORNERS) --samples 0 \
	  --at clk_high=1 --out $(RUNS)/sequencing-clk-high
	signoff sim runs/brace-long.toml sequencing_vdd_first sequencing_vddl_first --corner typ \
	  --at ramp=1e-5 --out $(RUNS)/sequencing-mismatch

# each block's shortest bench once at the crossed corners
crossed: views
	signoff sim runs/brace-crossed.toml fullscale latch settling inl --corner $(CROSSED) --samples 0 \
	  --out $(RUNS)/crossed

# the inl and testmode rows' walks in time, with the rows' own samples and corners, 10 to 17 minutes a run
linearity: views
	signoff sim runs/brace-long.toml inl_walk testmode_walk --out $(RUNS)/linearity

# ten periods of the 2 MS/s alternating run at every corner
alternating-long: views
	signoff sim runs/brace-long.toml alternating_long --corner $(CORNERS) --out $(RUNS)/alternating

clean:
	rm -rf $(BUILD)

# block recipes kept beside their sources
include $(wildcard mk/*.mk)
