# brace_array: the array drawn by Magic, its checks and its picture

LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-signoff layout-caps layout-picture

views: layout

layout: $(LAYOUT_DIR)/brace_array.gds $(LAYOUT_DIR)/brace_unit.spice

# Magic exits 0 after a Tcl error, so the GDS is removed first and its absence is the failure.
$(LAYOUT_DIR)/brace_array.gds: layout/array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > $(LAYOUT_DIR)/array.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/array.log; exit 1; }
	@grep -E '^(centroid|array) ' $(LAYOUT_DIR)/array.log

# the unit's netlist without its estimated wire loads, which the extraction replaces
$(LAYOUT_DIR)/brace_unit.spice: $(BUILD)/xschem/brace_unit.spice
	@mkdir -p $(@D)
	grep -v cparasitic $< > $@

# DRC, LVS, extraction, the array's rows and its planted fault
layout-signoff: layout
	signoff run signoff/brace_array.toml

# section-line capacitance of the extraction, for doc/array.md
layout-caps: layout
	signoff extract signoff/brace_array.toml brace_array
	PYTHONPATH=. $(PYTHON) layout/line_caps.py

layout-picture: $(LAYOUT_DIR)/brace_array.gds
	$(KLAYOUT_PYTHON) layout/picture.py --gds $< --output doc/array.png
