NODE_DIR       := build/layout
NODE_GDS       := $(NODE_DIR)/line_node.gds

.PHONY: node-layout

node-layout:
	$(call magic_layout,node-layout,layout/line_node.tcl,LN_GDS,$(NODE_GDS),$(NODE_DIR)/line_node_mag,$(NODE_DIR)/line_node_magic.log,line_node)
	@grep "n-well" $(NODE_DIR)/line_node_magic.log
	@echo "node-layout: wrote $(NODE_GDS)"

$(NODE_GDS): layout/line_node.tcl
	$(MAKE) --no-print-directory node-layout

# PICTURE
NODE_PNG := doc/img/line_node_layout.png

.PHONY: node-layout-png
node-layout-png: $(NODE_GDS)
	@test -n "$(LAYOUT_PYTHON)" || { echo "node-layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(NODE_PNG))
	$(LAYOUT_PYTHON) scripts/layout_png.py $(NODE_GDS) $(NODE_PNG) 0

# SIMULATION NETLISTS
# spice/line_node*.spice are the layout-to-schematic netlists, where m counts the varactor fingers. The
# benches simulate the same devices written with the card's vm, which counts the card's fixed strays
# once a device (design review L1).
NODE_SIM_DIR := build/line_node
NODE_SIM     := $(NODE_SIM_DIR)/line_node.spice $(NODE_SIM_DIR)/line_node_half.spice $(NODE_SIM_DIR)/line_node_forms.spice

.PHONY: node-netlist
node-netlist: $(NODE_SIM)

$(NODE_SIM) &: spice/line_node.spice spice/line_node_half.spice scripts/line_node_netlist.py
	python3 scripts/line_node_netlist.py --out $(NODE_SIM_DIR) spice/line_node.spice spice/line_node_half.spice

# every bench that simulates the extracted array simulates these too
extracted: $(NODE_SIM)
