FLOW_RUN ?= /tmp/okaphase_flow
FLOW_GDS := $(FLOW_RUN)/flow/results/sky130hd/ctrl/base/6_final.gds
FLOW_PNG := doc/img/ctrl_layout.png
FLOW_PYTHON ?= $(PYTHON_EXE)

.PHONY: flow ctrl-layout-png ctrl-wires

# The flow's run folder stays outside the tree (FLOW_RUN)
flow:
	SIGNOFF_DIR=$(FLOW_RUN) bash benches/flow.sh

ctrl-layout-png: flow
	@test -n "$(FLOW_PYTHON)" || { echo "ctrl-layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(FLOW_PNG))
	$(FLOW_PYTHON) flow/ctrl/layout_png.py $(FLOW_GDS) $(FLOW_PNG)

# After `make flow`: the routed wire load of every net and the routed STA delays from FLOW_RUN's
# flow (flow/ctrl/routed_wires.txt, generated and committed), then `make ctrl` writes the loads into
# spice/ctrl.spice (design review E7)
ctrl-wires:
	python3 scripts/ctrl_wires.py --flow-run $(FLOW_RUN)/flow --mapped rtl/gen/okaphase_ctrl_mapped.v \
	  --out flow/ctrl/routed_wires.txt --command "make ctrl-wires"
	$(MAKE) --no-print-directory ctrl
