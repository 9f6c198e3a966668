CORNER   ?= tt
S2P_DIR  ?= build/s2p
STUB_OUT ?= build/stub
P1DB_DEFAULT := build/signoff/okaphase.sim.p1db/spec/p1db/tt
P1DB_RUN ?= $(P1DB_DEFAULT)

# studies/stub_j2.toml and stub_j4.toml name the ctrl netlists here, whatever STUB_OUT is; those
# mappings are not routed, so they carry no wire loads (the routed file fits J = 3's alone)
STUB_CTRL := build/stub

.PHONY: s2p stub p1db-plot

# TOUCHSTONE FILES
# One file a state at a sign-off corner (CORNER = tt, slow or fast) over 2.0 to 3.0 GHz, from the sparams
# bench at that corner of studies/s2p.toml: the 32 phase states (okaphase_state_WW.s2p), then the 16
# attenuation states at WORD = 0 (okaphase_att_AA.s2p), the two runs side by side. signoff exits 1 when
# a row is missed, which does not stop the files; the raw file and the gate check decide.
S2P_RUN_DIR = $(S2P_DIR)/$(CORNER)/run
S2P_COMMAND = $(SIGNOFF) sim studies/s2p.toml sparams --corner $(CORNER)_wide --samples 0 --out $(S2P_RUN_DIR)
S2P_ATT_RUN_DIR = $(S2P_DIR)/$(CORNER)/run_att
S2P_ATT_COMMAND = $(SIGNOFF) sim studies/s2p.toml sparams_att --corner $(CORNER)_wide_att --samples 0 --out $(S2P_ATT_RUN_DIR)

s2p: $(STAMP) extracted
	@case "$(CORNER)" in tt|slow|fast) ;; *) echo "make s2p: CORNER must be tt, slow or fast, not $(CORNER)" >&2; exit 1;; esac
	rm -rf $(S2P_RUN_DIR) $(S2P_ATT_RUN_DIR)
	mkdir -p $(S2P_DIR)/$(CORNER)
	$(S2P_ATT_COMMAND) > $(S2P_DIR)/$(CORNER)/run_att.log 2>&1 & att=$$!; \
	$(S2P_COMMAND) > $(S2P_DIR)/$(CORNER)/run.log 2>&1; s=$$?; wait $$att; a=$$?; \
	test $$s -le 1 || { tail -20 $(S2P_DIR)/$(CORNER)/run.log; exit 1; }; \
	test $$a -le 1 || { tail -20 $(S2P_DIR)/$(CORNER)/run_att.log; exit 1; }
	python3 -m okameas.touchstone $(S2P_RUN_DIR)/spec/sparams/$(CORNER)_wide $(S2P_DIR)/$(CORNER) --command "$(S2P_COMMAND)"
	python3 -m okameas.touchstone $(S2P_ATT_RUN_DIR)/spec/sparams_att/$(CORNER)_wide_att $(S2P_DIR)/$(CORNER) \
	  --sweep att --command "$(S2P_ATT_COMMAND)"

# Each sim's exit status goes to the summary and the sweep goes on: at J = 2 and 4 the S11 row is
# expected to miss. The table is made from the raw files, so a run without one fails there.
stub: $(STAMP) extracted
	mkdir -p $(STUB_CTRL) $(STUB_OUT)
	for j in 2 4; do \
	  $(MAKE) --no-print-directory ctrl CTRL_J=$$j CTRL_OUT_V=$(STUB_CTRL)/okaphase_ctrl_j$$j.v \
	    CTRL_OUT_SPICE=$(STUB_CTRL)/ctrl_j$$j.spice CTRL_WIRES= > $(STUB_CTRL)/ctrl_j$$j.log 2>&1 \
	    || { cat $(STUB_CTRL)/ctrl_j$$j.log >&2; exit 1; }; \
	done
	rm -f $(STUB_OUT)/summary.txt
	for j in 2 3 4; do \
	  if [ $$j = 3 ]; then config=$(CONFIG); corner=tt; else config=studies/stub_j$$j.toml; corner=tt_j$$j; fi; \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim $$config sparams --corner $$corner --samples 0 --out $(STUB_OUT)/j$$j \
	    > $(STUB_OUT)/j$$j.log 2>&1; \
	  echo "J = $$j: exit $$?, $$(( $$(date +%s) - start )) s, $(STUB_OUT)/j$$j/spec/sparams/$$corner" \
	    | tee -a $(STUB_OUT)/summary.txt; \
	done
	python3 -m okameas.stub --out $(STUB_OUT)/stub.txt --png doc/img/stub_s11.png \
	  2=$(STUB_OUT)/j2/spec/sparams/tt_j2 3=$(STUB_OUT)/j3/spec/sparams/tt 4=$(STUB_OUT)/j4/spec/sparams/tt_j4

p1db-plot: $(STAMP)
	if [ "$(P1DB_RUN)" = "$(P1DB_DEFAULT)" ] && [ ! -f $(P1DB_DEFAULT)/p1db.raw ]; then \
	  $(MAKE) --no-print-directory extracted && \
	  $(SIGNOFF) sim $(CONFIG) p1db --corner tt || exit 1; \
	fi
	mkdir -p doc/img
	python3 -m okameas.p1db_plot $(P1DB_RUN) doc/img/p1db.png --label "p1db bench, tt, the drawn blocks extracted"
