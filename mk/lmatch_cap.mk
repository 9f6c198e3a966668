# THE L-MATCH'S SERIES CAPACITOR (layout/lmatch_cap.tcl, signoff/lmatch_cap.toml)
LMCAP_DIR := build/layout
LMCAP_GDS := $(LMCAP_DIR)/lmatch_cap.gds
LMCAP_PNG := doc/img/lmatch_cap_layout.png

.PHONY: lmatch-cap-layout lmatch-cap-layout-png

lmatch-cap-layout:
	$(call magic_layout,lmatch-cap-layout,layout/lmatch_cap.tcl,LMC_GDS,$(LMCAP_GDS),$(LMCAP_DIR)/lmatch_cap_mag,$(LMCAP_DIR)/lmatch_cap_magic.log,lmatch_cap)
	@grep "^lmatch_cap: MIM" $(LMCAP_DIR)/lmatch_cap_magic.log
	@echo "lmatch-cap-layout: wrote $(LMCAP_GDS)"

$(LMCAP_GDS): layout/lmatch_cap.tcl layout/draw.tcl
	$(MAKE) --no-print-directory lmatch-cap-layout

lmatch-cap-layout-png: $(LMCAP_GDS)
	@test -n "$(LAYOUT_PYTHON)" || { echo "lmatch-cap-layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(LMCAP_PNG))
	$(LAYOUT_PYTHON) scripts/layout_png.py $(LMCAP_GDS) $(LMCAP_PNG) 0
