S2P_RUN  ?= $(SPARAMS_RUN)
S2P_DIR  ?= build/s2p
STUB_OUT ?= build/stub
P1DB_DEFAULT := build/signoff/okaphase.sim.p1db/spec/p1db/tt
P1DB_RUN ?= $(P1DB_DEFAULT)

# studies/stub_j2.toml and stub_j4.toml name the ctrl netlists here, whatever STUB_OUT is
STUB_CTRL := build/stub

.PHONY: s2p stub p1db-plot

# The product's runs at tt are made as make sparams makes them when their raw file is missing. A run
# folder given on the command line is taken as it is.
s2p: $(STAMP)
	if [ "$(S2P_RUN)" = "$(SPARAMS_RUN)" ] && [ ! -f $(SPARAMS_RUN)/sparams.raw ]; then \
	  $(MAKE) --no-print-directory extracted && \
	  $(SIGNOFF) sim $(CONFIG) sparams --corner tt --samples 0 || exit 1; \
	fi
	python3 -m okameas.touchstone $(S2P_RUN) $(S2P_DIR)

# Each sim's exit status goes to the summary and the sweep goes on: at J = 2 and 4 the S11 row is
# expected to miss. The table is made from the raw files, so a run without one fails there.
stub: $(STAMP) extracted
	mkdir -p $(STUB_CTRL) $(STUB_OUT)
	for j in 2 4; do \
	  $(MAKE) --no-print-directory ctrl CTRL_J=$$j CTRL_OUT_V=$(STUB_CTRL)/okaphase_ctrl_j$$j.v \
	    CTRL_OUT_SPICE=$(STUB_CTRL)/ctrl_j$$j.spice > $(STUB_CTRL)/ctrl_j$$j.log 2>&1 \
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
	python3 -m okameas.p1db_plot $(P1DB_RUN) doc/img/p1db.png --label "p1db bench, tt, extracted switch array and line-node wiring"
