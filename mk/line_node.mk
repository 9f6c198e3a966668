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
