CTRL_PDK_ROOT ?= $(PDK_ROOT)
CTRL_LIB      ?= $(CTRL_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE ?= $(CTRL_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_RTL      := rtl/okaphase_ctrl.sv
CTRL_J        ?= 3
CTRL_PYTHON   ?= python3
CTRL_YOSYS    ?= yosys
# Where `ctrl` writes; ctrl-check points these at a scratch folder.
CTRL_OUT_V     ?= rtl/gen/okaphase_ctrl_mapped.v
CTRL_OUT_SPICE ?= spice/ctrl.spice

.PHONY: ctrl ctrl-check decoder eq-table

# The equalising table E(w) (architecture, "Gain control", A3) from the sparams bench's run at tt.
# Both files are generated and committed; rerun after a sparams run that moves the loss.
EQ_RUN ?= build/signoff/okaphase.sim.sparams/spec/sparams/tt
EQ_SVH := rtl/gen/okaphase_eq_table.svh
EQ_HEX := rtl/gen/okaphase_eq_table.hex

eq-table: $(STAMP)
	$(CTRL_PYTHON) scripts/eq_table.py --run "$(EQ_RUN)" --out-svh $(EQ_SVH) --out-hex $(EQ_HEX)

# abc hangs with a long TMPDIR: Yosys runs with TMPDIR=/tmp.
ctrl:
	@test -n "$(CTRL_PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(CTRL_LIB)" || { echo "ctrl: no Liberty $(CTRL_LIB)" >&2; exit 1; }
	@test -f "$(CTRL_KIT_SPICE)" || { echo "ctrl: no kit SPICE $(CTRL_KIT_SPICE)" >&2; exit 1; }
	@set -e; work=$$(TMPDIR=/tmp mktemp -d /tmp/ctrl_synth.XXXXXX); \
	trap 'rm -rf "$$work"' EXIT; \
	TMPDIR=/tmp CTRL_RTL="$(CTRL_RTL)" CTRL_LIB="$(CTRL_LIB)" CTRL_J="$(CTRL_J)" \
	  CTRL_WORK="$$work" $(CTRL_YOSYS) -q -l "$$work/yosys.log" -c scripts/ctrl_synth.tcl \
	  || { echo "ctrl: yosys failed, log follows" >&2; tail -40 "$$work/yosys.log" >&2; exit 1; }; \
	$(CTRL_PYTHON) scripts/ctrl_netlist.py --work "$$work" --kit-spice "$(CTRL_KIT_SPICE)" \
	  --j "$(CTRL_J)" --out-verilog "$(CTRL_OUT_V)" --out-spice "$(CTRL_OUT_SPICE)"; \
	sed -n '/cells$$/,/Chip area/p' "$$work/stat.txt"; \
	echo "ctrl: wrote $(CTRL_OUT_V) $(CTRL_OUT_SPICE)"

ctrl-check:
	@set -e; tmp=$$(TMPDIR=/tmp mktemp -d /tmp/ctrl_check.XXXXXX); \
	trap 'rm -rf "$$tmp"' EXIT; \
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) ctrl \
	  CTRL_OUT_V="$$tmp/okaphase_ctrl_mapped.v" CTRL_OUT_SPICE="$$tmp/ctrl.spice" >/dev/null; \
	rc=0; \
	diff -u rtl/gen/okaphase_ctrl_mapped.v "$$tmp/okaphase_ctrl_mapped.v" || rc=1; \
	diff -u spice/ctrl.spice "$$tmp/ctrl.spice" || rc=1; \
	if [ $$rc -ne 0 ]; then echo "ctrl-check: FAIL: committed netlists differ from a fresh make ctrl" >&2; exit 1; fi; \
	echo "ctrl-check: PASS: committed netlists equal a fresh make ctrl"

# Fails unless the bench completes with all four figures at zero.
decoder:
	@set -e; log=$$(TMPDIR=/tmp mktemp /tmp/decoder_log.XXXXXX); trap 'rm -f "$$log"' EXIT; \
	bash benches/decoder.sh >"$$log" || { cat "$$log"; exit 1; }; cat "$$log"; \
	for f in word_failures att_failures hold_failures reset_failures; do \
	  grep -q "^$$f = 0$$" "$$log" || { echo "decoder: FAIL: $$f is not 0" >&2; exit 1; }; \
	done; echo "decoder: PASS"
