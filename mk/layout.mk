# The drawn blocks: the array by Magic, the output stage and the load by KLayout with the kit's
# PCells. Their checks, extraction caps and pictures.

LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz
DRAWN := brace_array brace_output brace_load

.PHONY: layout layout-signoff layout-caps layout-picture

views: layout

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds) \
  $(patsubst %,$(LAYOUT_DIR)/%.spice,brace_unit brace_clock brace_latch brace_switch brace_load)

# Magic exits 0 after a Tcl error, so the GDS is removed first and its absence is the failure.
$(LAYOUT_DIR)/brace_array.gds: layout/array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > $(LAYOUT_DIR)/array.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/array.log; exit 1; }
	@grep -E '^(centroid|array) ' $(LAYOUT_DIR)/array.log

# KLayout exits 1 on a Python error; the scripts write their GDS only once it is complete.
$(LAYOUT_DIR)/brace_latch.gds: layout/latch.py
$(LAYOUT_DIR)/brace_clock.gds: layout/clock.py
$(LAYOUT_DIR)/brace_load.gds: layout/load.py
$(LAYOUT_DIR)/brace_latch.gds $(LAYOUT_DIR)/brace_clock.gds $(LAYOUT_DIR)/brace_load.gds:
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_DIR=$(@D) $(KLAYOUT) -r $<
	@test -s $@

# the row of slices, reading the latch and the clock
$(LAYOUT_DIR)/brace_output.gds: layout/output.py $(LAYOUT_DIR)/brace_latch.gds $(LAYOUT_DIR)/brace_clock.gds
	@rm -f $@
	LAYOUT_DIR=$(@D) $(KLAYOUT) -r $<
	@test -s $@

# drawn leaves' netlists without their estimated wire loads, which the extraction replaces
$(LAYOUT_DIR)/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	grep -v cparasitic $< > $@

# DRC, LVS, extraction, each drawn block's rows and its planted fault
layout-signoff: layout
	signoff run signoff/brace_array.toml
	signoff run signoff/brace_output.toml
	signoff run signoff/brace_load.toml

# section-line capacitance of the extraction, for doc/array.md
layout-caps: layout
	signoff extract signoff/brace_array.toml brace_array
	PYTHONPATH=. $(PYTHON) layout/line_caps.py

layout-picture: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)
	$(KLAYOUT_PYTHON) layout/picture.py --gds $(LAYOUT_DIR)/brace_array.gds --output doc/array.png
	$(KLAYOUT_PYTHON) layout/picture.py --gds $(LAYOUT_DIR)/brace_output.gds --output doc/output.png --width 1400
	$(KLAYOUT_PYTHON) layout/picture.py --gds $(LAYOUT_DIR)/brace_load.gds --output doc/load.png --width 400
