FB_DIR := build/layout
FB_GDS := $(FB_DIR)/fine_bit.gds

.PHONY: fine-bit-layout

fine-bit-layout:
	$(call magic_layout,fine-bit-layout,layout/fine_bit.tcl,FB_GDS,$(FB_GDS),$(FB_DIR)/fine_bit_mag,$(FB_DIR)/fine_bit_magic.log,fine_bit)
	@grep "deep n-well" $(FB_DIR)/fine_bit_magic.log
	@echo "fine-bit-layout: wrote $(FB_GDS)"

$(FB_GDS): layout/fine_bit.tcl layout/draw.tcl
	$(MAKE) --no-print-directory fine-bit-layout

# SIMULATION NETLISTS
# The extraction that benches simulate: Magic's (signoff extract, which also runs the match), with
# each switch's gate fingers merged into one device (scripts/merge_fingers.py). Magic writes each
# island's p-well to deep n-well and the deep n-well to substrate as plain capacitors; the level
# above (spice/fine_bit.spice) carries the kit's junctions for them, so the merge drops Magic's
# (design review E4). It fails if a rule matches no capacitor.
FB_CORES     := fine_bit11_core fine_bit22_core
FB_EXTRACTED := $(FB_CORES:%=build/extracted/%_merged.spice)
FB_JUNCTIONS := --junction 'B[12]:VDD' --junction VDD:VSS
# Magic also writes the MIM's top-plate metal4 over its metal3 bottom plate as a plain capacitor beside
# the MIM device, whose card already holds the whole plate-to-plate capacitance: dropped too
FB_PLATES    := --mim-plates

.PHONY: fine-bit-extracted
fine-bit-extracted: $(FB_EXTRACTED)

$(FB_EXTRACTED) &: $(FB_GDS) $(FB_CORES:%=spice/%.spice) scripts/merge_fingers.py
	$(SIGNOFF) extract -D net11= -D net22= \
	  signoff/fine_bit.toml $(FB_CORES)
	for c in $(FB_CORES); do \
	  python3 scripts/merge_fingers.py $(FB_JUNCTIONS) $(FB_PLATES) build/extracted/$$c.spice build/extracted/$${c}_merged.spice || exit 1; \
	  echo "fine-bit-extracted: wrote build/extracted/$${c}_merged.spice"; done

# every bench that simulates the extracted array can simulate these too
extracted: $(FB_EXTRACTED)

# PICTURE
FB_PNG := doc/img/fine_bit_layout.png

.PHONY: fine-bit-layout-png
fine-bit-layout-png: $(FB_GDS)
	@test -n "$(LAYOUT_PYTHON)" || { echo "fine-bit-layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(FB_PNG))
	$(LAYOUT_PYTHON) scripts/layout_png.py $(FB_GDS) $(FB_PNG) 0
