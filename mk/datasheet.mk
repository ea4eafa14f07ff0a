# Datasheet plots, redrawn from the run folders that hold the figures

PLOTS := doc/plots
DATASHEET_RUNS := $(BUILD)/datasheet
LINEARITY_RUN ?= $(DATASHEET_RUNS)/inl
SETTLING_RUN ?= $(DATASHEET_RUNS)/settling
COMPLIANCE_RUN ?= $(DATASHEET_RUNS)/compliance
MODEL_YIELD_RUN ?= $(BUILD)/runs/model-yield

.PHONY: plots plot-inl plot-settling plot-compliance plot-model-yield datasheet-runs datasheet-inl datasheet-settling \
  datasheet-compliance

plots: plot-inl plot-settling plot-compliance plot-model-yield

# a missing folder names the target that writes it; a broken one is the script's to report
plot-inl:
	@test -d $(LINEARITY_RUN) || { echo "$(LINEARITY_RUN) is missing: make datasheet-inl writes it"; exit 1; }
	$(PYTHON) $(PLOTS)/inl_dnl.py --run $(LINEARITY_RUN) --corner fast --output $(PLOTS)/inl_dnl_fast.png

plot-settling:
	@test -d $(SETTLING_RUN) || { echo "$(SETTLING_RUN) is missing: make datasheet-settling writes it"; exit 1; }
	$(PYTHON) $(PLOTS)/settling.py --run $(SETTLING_RUN) --corner slow_hot --output $(PLOTS)/settling_slow_hot.png

plot-compliance:
	@test -d $(COMPLIANCE_RUN) || { echo "$(COMPLIANCE_RUN) is missing: make datasheet-compliance writes it"; exit 1; }
	$(PYTHON) $(PLOTS)/compliance.py --run $(COMPLIANCE_RUN) --corner slow --output $(PLOTS)/compliance_slow.png

# redraws the histogram that make model-yield draws, without rerunning the draws
plot-model-yield:
	@test -d $(MODEL_YIELD_RUN) || { echo "$(MODEL_YIELD_RUN) is missing: make model-yield writes it"; exit 1; }
	$(PYTHON) $(PLOTS)/model_yield.py --run $(MODEL_YIELD_RUN) --output $(PLOTS)/model_yield.png

# the runs behind the INL, step and compliance plots, one core each
datasheet-runs: datasheet-inl datasheet-settling datasheet-compliance

datasheet-inl: views
	signoff sim signoff/brace.toml inl --corner fast --samples 20 --out $(LINEARITY_RUN)

datasheet-settling: views
	signoff sim signoff/brace.toml settling --corner slow_hot --out $(SETTLING_RUN)

datasheet-compliance: views
	signoff sim signoff/brace.toml compliance --corner slow --out $(COMPLIANCE_RUN)
