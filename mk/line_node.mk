NODE_DIR       := build/layout
NODE_GDS       := $(NODE_DIR)/line_node.gds

.PHONY: node-layout

# As for the array (mk/layout.mk): Magic runs in an empty folder of its own with stdin from
# /dev/null, and the script's last line must say "line_node: wrote".
node-layout:
	@test -n "$(LAYOUT_PDK_ROOT)" || { echo "node-layout: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "node-layout: no $(LAYOUT_MAGICRC)" >&2; exit 1; }
	rm -rf $(NODE_DIR)/line_node_mag $(NODE_GDS)
	mkdir -p $(NODE_DIR)/line_node_mag
	cd $(NODE_DIR)/line_node_mag && LN_GDS=../line_node.gds $(LAYOUT_MAGIC) -dnull -noconsole \
	  -rcfile $(LAYOUT_MAGICRC) ../../../layout/line_node.tcl < /dev/null > ../line_node_magic.log 2>&1; \
	  rc=$$?; grep -q "^line_node: wrote" ../line_node_magic.log && test -s ../line_node.gds && test $$rc -eq 0 \
	  || { echo "node-layout: Magic failed (exit $$rc), log follows" >&2; \
	       grep -v "^Diagnostic" ../line_node_magic.log | tail -30 >&2; rm -f ../line_node.gds; exit 1; }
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
