# The real-number model's parameters at one corner and its INL yield over mismatch draws,
# recorded in doc/runs.md

MODEL_PARAMETERS_RUN := $(RUNS)/model-parameters
YIELD_RUN := $(RUNS)/model-yield
YIELD_CORNER := fast

.PHONY: model-parameters model-yield

model-parameters: views
	signoff sim runs/brace-long.toml model_parameters --corner $(YIELD_CORNER) --out $(MODEL_PARAMETERS_RUN)

# fast is the worst corner for matching: the lowest overdrive gives the largest unit sigma
model-yield: model-parameters
	$(PYTHON) benches/model_yield.py --corner $(YIELD_CORNER) --out $(YIELD_RUN) \
	  --parameters $(MODEL_PARAMETERS_RUN)/spec/model_parameters/$(YIELD_CORNER)/model_parameters.txt
	$(PYTHON) doc/plots/model_yield.py --run $(YIELD_RUN) --output doc/plots/model_yield.png
