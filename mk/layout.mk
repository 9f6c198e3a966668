LAYOUT_PDK_ROOT ?= $(PDK_ROOT)
LAYOUT_MAGICRC  ?= $(LAYOUT_PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_MAGIC    ?= magic
LAYOUT_DIR      := build/layout
LAYOUT_GDS      := $(LAYOUT_DIR)/switch_array.gds
LAYOUT_PNG      := doc/img/switch_array_layout.png
LAYOUT_PYTHON   ?= $(PYTHON_EXE)

.PHONY: layout layout-png

# MAGIC
# Magic reads a script from an empty folder (it saves every cell there); stdin is /dev/null so that a
# Tcl error ends Magic instead of leaving it at its prompt. The script's last line says "NAME: wrote":
# without it the build fails, and no old GDS is left behind.
# $(1) make target, $(2) script, $(3) the variable that names the GDS for it, $(4) GDS, $(5) folder,
# $(6) log, $(7) NAME
define magic_layout
	@test -n "$(LAYOUT_PDK_ROOT)" || { echo "$(1): PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "$(1): no $(LAYOUT_MAGICRC)" >&2; exit 1; }
	rm -rf $(5) $(4)
	mkdir -p $(5)
	cd $(5) && $(3)=$(abspath $(4)) $(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
	  $(abspath $(2)) < /dev/null > $(abspath $(6)) 2>&1; \
	  rc=$$?; grep -q "^$(7): wrote" $(abspath $(6)) && test -s $(abspath $(4)) && test $$rc -eq 0 \
	  || { echo "$(1): Magic failed (exit $$rc), log follows" >&2; grep -v "^Diagnostic" $(abspath $(6)) | tail -30 >&2; \
	       rm -f $(abspath $(4)); exit 1; }
endef

layout:
	$(call magic_layout,layout,layout/switch_array.tcl,SA_GDS,$(LAYOUT_GDS),$(LAYOUT_DIR)/mag,$(LAYOUT_DIR)/magic.log,switch_array)
	@echo "layout: wrote $(LAYOUT_GDS)"

layout-png: $(LAYOUT_GDS)
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(LAYOUT_PNG))
	$(LAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

$(LAYOUT_GDS): layout/switch_array.tcl
	$(MAKE) --no-print-directory layout

# The extraction that every bench simulates: Magic's (signoff extract, which also runs the match),
# with its 1568 gate fingers merged into the 42 switches (scripts/merge_fingers.py). Magic's own
# netlist simulates the same but takes minutes longer to set up in every run. Magic writes each
# island's p-well to deep n-well and the deep n-well to substrate as plain capacitors; array_wells
# carries the kit's junctions for them, so the merge drops Magic's (design review E4).
LAYOUT_EXTRACTED := build/extracted/switch_array_merged.spice
ARRAY_JUNCTIONS := --junction 'P[ABM]*:VDD' --junction VDD:VSS

.PHONY: extracted
extracted: $(LAYOUT_EXTRACTED)

$(LAYOUT_EXTRACTED): $(LAYOUT_GDS) scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/switch_array.toml switch_array
	python3 scripts/merge_fingers.py $(ARRAY_JUNCTIONS) build/extracted/switch_array.spice $(LAYOUT_EXTRACTED)
	@echo "extracted: wrote $(LAYOUT_EXTRACTED)"
