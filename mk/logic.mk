# brace_logic: synthesis to the kit's cells, SPICE netlist, Icarus benches

LOGIC_DIR := $(BUILD)/logic
LOGIC_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_RTL := rtl/brace_logic.sv

.PHONY: logic logic-test logic-bench logic-clean

logic: $(LOGIC_DIR)/brace_logic.spice $(LOGIC_DIR)/brace_logic.v

# abc hangs when TMPDIR is a long path
$(LOGIC_DIR)/brace_logic.v $(LOGIC_DIR)/brace_logic.json &: $(LOGIC_RTL) synth/brace_logic.tcl
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp LOGIC_RTL="$(LOGIC_RTL)" LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_OUT=$(LOGIC_DIR) \
	  yosys -q -l $(LOGIC_DIR)/yosys.log -c synth/brace_logic.tcl

$(LOGIC_DIR)/brace_logic.spice: $(LOGIC_DIR)/brace_logic.json synth/json_to_spice.py
	$(PYTHON) synth/json_to_spice.py $< $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice $@

logic-test: logic
	$(PYTHON) -m pytest -q tests/test_logic.py

# the sign-off bench by hand, RTL and netlist around the model, in $(BUILD)/logic-bench
logic-bench: logic
	$(PYTHON) benches/logic_bench.py

logic-clean:
	rm -rf $(LOGIC_DIR)
