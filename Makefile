SHELL := /bin/bash
VENV := build/venv
STAMP := $(VENV)/.installed
# signoff's post scripts run "python3": the venv's, with the pinned packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
SIGNOFF ?= signoff
CONFIG := signoff/okaphase.toml
SPARAMS_RUN := build/signoff/okaphase.sim.sparams/spec/sparams/tt

.PHONY: all sparams test signoff section crossings venv

all: test

# PYTHON PACKAGES
$(STAMP): requirements.txt
	@command -v python3 >/dev/null || { echo "make: python3 is not installed" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(STAMP)

# MAIN JOB
sparams: $(STAMP) extracted
	$(SIGNOFF) sim $(CONFIG) sparams --corner tt --samples 0
	mkdir -p doc/img
	python3 -m okameas.plots $(SPARAMS_RUN) doc/img --label "sparams bench, tt, the drawn blocks extracted"

# TESTS AND SIGN-OFF
test: $(STAMP)
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory ctrl-check
	$(MAKE) --no-print-directory decoder

signoff: $(STAMP) extracted $(NODE_GDS) $(LMCAP_GDS)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/switch_array.toml
	$(SIGNOFF) run signoff/line_node.toml
	$(SIGNOFF) run signoff/lmatch_cap.toml
	$(SIGNOFF) run signoff/fine_bit.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# STUDIES OUTSIDE CI
section: extracted
	for c in tt slow fast; do $(SIGNOFF) sim $(CONFIG) section --corner $$c || exit 1; done

CROSS_CORNERS := slow_cold fast_hot_low ss_cap_low ff_cap_high
CROSS_BENCHES := section idle sparams

# A missed row is recorded in build/crossings/summary.txt and the sweep goes on.
crossings: $(STAMP) extracted
	mkdir -p build/crossings
	rm -f build/crossings/summary.txt
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  $(SIGNOFF) sim studies/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$b.$$c \
	    > build/crossings/$$b.$$c.log 2>&1; \
	  echo "exit $$?: $$(head -n 1 build/crossings/$$b.$$c.log)" | tee -a build/crossings/summary.txt; \
	  grep '^row .*missed' build/crossings/$$b.$$c.log | tee -a build/crossings/summary.txt; \
	done; done
	$(SIGNOFF) sim studies/crossings.toml p1db --corner tt_high_supply --out build/crossings/p1db.tt_high_supply \
	  > build/crossings/p1db.tt_high_supply.log 2>&1; \
	echo "exit $$?: $$(head -n 1 build/crossings/p1db.tt_high_supply.log)" | tee -a build/crossings/summary.txt

include mk/ctrl.mk
include mk/layout.mk
include mk/line_node.mk
include mk/lmatch_cap.mk
include mk/fine_bit.mk
include mk/studies.mk
include mk/datasheet.mk
include mk/flow.mk
include mk/model.mk
