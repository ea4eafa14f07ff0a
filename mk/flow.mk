# brace_logic through the kit's stock OpenROAD flow

FLOW_DIR := $(BUILD)/flow

.PHONY: flow flow-clean

flow:
	bash flow/brace_logic_flow.sh $(FLOW_DIR)

flow-clean:
	rm -rf $(FLOW_DIR)
