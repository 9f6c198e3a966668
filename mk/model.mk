# MODEL LADDER SWEEP
# 32 states over 2.0 to 2.9 GHz in 5 MHz steps with the Verilog-A switch model, fitted at tt.
# The run's output, failures too, stays in build/model_sweep/result.txt.
MODEL_SWEEP_OUT := build/model_sweep
MODEL_SWEEP_RUN := $(MODEL_SWEEP_OUT)/run/spec/model_sweep/tt

.PHONY: model-sweep

model-sweep: $(STAMP) extracted
	mkdir -p $(MODEL_SWEEP_OUT)
	{ time $(SIGNOFF) sim studies/model_sweep.toml model_sweep --corner tt --samples 0 --out $(MODEL_SWEEP_OUT)/run; } \
	  > $(MODEL_SWEEP_OUT)/result.txt 2>&1 || { cat $(MODEL_SWEEP_OUT)/result.txt; exit 1; }
	cat $(MODEL_SWEEP_OUT)/result.txt
	cp $(MODEL_SWEEP_RUN)/command.log $(MODEL_SWEEP_OUT)/figures.txt
	cp $(MODEL_SWEEP_RUN)/sweep.csv $(MODEL_SWEEP_RUN)/sweep.png $(MODEL_SWEEP_OUT)/
