FLOW_RUN ?= /tmp/okaphase_flow
FLOW_GDS := $(FLOW_RUN)/flow/results/sky130hd/ctrl/base/6_final.gds
FLOW_PNG := doc/img/ctrl_layout.png
FLOW_PYTHON ?= $(PYTHON_EXE)

.PHONY: flow ctrl-layout-png

# The flow's run folder stays outside the tree (FLOW_RUN)
flow:
	SIGNOFF_DIR=$(FLOW_RUN) bash benches/flow.sh

ctrl-layout-png: flow
	@test -n "$(FLOW_PYTHON)" || { echo "ctrl-layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(FLOW_PNG))
	$(FLOW_PYTHON) flow/ctrl/layout_png.py $(FLOW_GDS) $(FLOW_PNG)
