# STUDIES OUTSIDE CI
# Each study runs at most three ngspice runs at once and keeps every run's log under its build folder.

comma := ,

.PHONY: inductor-q allowance rating strays supply match-grid

# SPARAMS AT A STUDY'S CORNERS
# $(1) configuration, $(2) run folder, $(3) corners (comma list), $(4) figures (comma list), $(5) title.
# signoff exits 1 when a row is missed, which a study expects (gain_rms at Q = 10), so a run fails
# here only when it exits otherwise or leaves a figure unprinted.
define sparams_sweep
	rm -rf $(2)
	mkdir -p $(2)
	/usr/bin/time -q -f "CPU time %U s user, %S s system, %e s elapsed, 3 runs at once" -o $(2)/time.txt \
	  $(SIGNOFF) sim $(1) sparams --corner $(3) --samples 0 -j 3 --out $(2)/run > $(2)/run.log 2>&1; \
	  s=$$?; test $$s -le 1 || { tail -20 $(2)/run.log; exit 1; }
	{ echo "$(5)"; echo "sparams bench, $(1), extracted switch array; runs in $(2)/run/spec/sparams"; echo; \
	  python3 scripts/sweep_table.py $(2)/run sparams $(3) $(4) && echo && cat $(2)/time.txt; } > $(2)/summary.txt \
	  || { cat $(2)/summary.txt; exit 1; }
	cat $(2)/summary.txt
endef

# INDUCTOR Q AT SLOW
# The inductors' Q at 10, 12 and 14 at the slow corner (design review E3).
inductor-q: $(STAMP) extracted
	$(call sparams_sweep,studies/inductor_q.toml,build/inductor_q,slow_q10$(comma)slow_q12$(comma)slow_q14,gain_rms_db$(comma)il_avg_db$(comma)phase_rms_deg,slow corner (ss$(comma) 1.62 V$(comma) 85 C$(comma) res and cap high)$(comma) ind_q12_q set by the corner)

# INTEGRATOR'S ALLOWANCE
# 0, 10 and 40 fF booked on every line node in place of the product's 20 fF (design review E1).
ALLOWANCE_CORNERS := tt_book0,slow_book0,fast_book0,tt_book10,slow_book10,fast_book10,tt_book40,slow_book40,fast_book40
allowance: $(STAMP) extracted
	$(call sparams_sweep,studies/allowance.toml,build/allowance,$(ALLOWANCE_CORNERS),phase_rms_deg$(comma)phase_ramp_pct$(comma)gain_rms_db$(comma)s11_db$(comma)s22_db,the product books 20 fF a node; these corners book trombone_book fF instead)

# INPUT-POWER RATING AT 1.98 V
# Every state at tt, 27 C and 1.98 V, at +12 and +14 dBm: the input where the most negative gate-to-well
# voltage of either varactor of a pair reaches -2.071 V, linear in source amplitude. One state also
# runs +13 dBm to check that line. State 18 was the lowest at +9 and +12 dBm, which no longer bracket
# the bound (design note 14).
RATING_OUT := build/rating
RATING_STATES := $(shell seq -s, 0 31)
RATING_CHECK_STATE := 18
RATING_JOBS := 3

rating: $(STAMP) extracted
	rm -rf $(RATING_OUT)
	mkdir -p $(RATING_OUT)
	/usr/bin/time -q -f "CPU time %U s user, %S s system, %e s elapsed, $(RATING_JOBS) runs at once" -o $(RATING_OUT)/time.txt \
	  $(SIGNOFF) sim studies/rating.toml rating --corner tt_high_supply --at state=$(RATING_STATES) --at check_state=$(RATING_CHECK_STATE) -j $(RATING_JOBS) \
	  --out $(RATING_OUT)/run > $(RATING_OUT)/run.log 2>&1 || { cat $(RATING_OUT)/run.log; exit 1; }
	python3 studies/rating_post.py --summary $(RATING_OUT)/run/spec/rating > $(RATING_OUT)/table.txt
	{ echo "rating bench (studies/rating.sp, studies/rating.toml), corner tt_high_supply (tt, 27 C, 1.98 V),"; \
	  echo "extracted switch array; runs in $(RATING_OUT)/run/spec/rating"; \
	  echo "input: available power at which the most negative varactor gate-to-well voltage reaches -2.071 V"; \
	  echo; cat $(RATING_OUT)/table.txt; echo; cat $(RATING_OUT)/time.txt; } > $(RATING_OUT)/summary.txt
	cat $(RATING_OUT)/summary.txt

# STRAYS REPEATED
# The phase rows with each line node simulated from its layout-to-schematic netlist, whose m repeats
# every varactor card's two fixed strays once a finger (design review L1): a sensitivity, not a
# design. The benches take the node's netlist from signoff/okaphase.toml, so the study runs in a copy
# of the project whose configuration names spice/line_node*.spice instead.
STRAYS_OUT := build/strays_repeated
strays: $(STAMP) extracted
	rm -rf $(STRAYS_OUT)
	mkdir -p $(STRAYS_OUT)/project/build
	git ls-files -z | xargs -0 cp --parents -t $(STRAYS_OUT)/project
	cp -r build/extracted build/line_node $(STRAYS_OUT)/project/build/
	mkdir -p $(STRAYS_OUT)/project/build/layout
	cp $(LAYOUT_GDS) $(FB_GDS) $(STRAYS_OUT)/project/build/layout/
	sed -i 's#^schematic = "build/line_node/\(line_node\(_half\)\?\)\.spice"#schematic = "spice/\1.spice"#' \
	  $(STRAYS_OUT)/project/signoff/okaphase.toml
	test $$(grep -c '^schematic = "spice/line_node\(_half\)\?\.spice"' $(STRAYS_OUT)/project/signoff/okaphase.toml) -eq 2 \
	  || { echo "strays: the copy's configuration does not name both layout-to-schematic netlists" >&2; exit 1; }
	cd $(STRAYS_OUT)/project && /usr/bin/time -q -f "CPU time %U s user, %S s system, %e s elapsed, 3 runs at once" \
	  -o ../time.txt $(SIGNOFF) sim signoff/okaphase.toml sparams --corner tt,slow,fast --samples 0 -j 3 \
	  --out ../run > ../run.log 2>&1; s=$$?; test $$s -le 1 || { tail -20 ../run.log; exit 1; }
	{ echo "line nodes from spice/line_node*.spice (m: the card's strays once a finger), the node as centred for vm"; \
	  echo "sparams bench in a copy of the project, extracted switch array; runs in $(STRAYS_OUT)/run/spec/sparams"; echo; \
	  python3 scripts/sweep_table.py $(STRAYS_OUT)/run sparams tt,slow,fast phase_rms_deg,phase_ramp_pct,gain_rms_db,s11_db,s22_db \
	  && echo && cat $(STRAYS_OUT)/time.txt; } > $(STRAYS_OUT)/summary.txt || { cat $(STRAYS_OUT)/summary.txt; exit 1; }
	cat $(STRAYS_OUT)/summary.txt

# PHASE AGAINST SUPPLY
# Every state's insertion phase at tt, 27 C, at 1.62, 1.8 and 1.98 V: the supply moves the varactors'
# well bias, 0.65 VDD (design review L3).
SUPPLY_OUT := build/supply
supply: $(STAMP) extracted
	$(call sparams_sweep,studies/supply.toml,$(SUPPLY_OUT),tt_1v62$(comma)tt$(comma)tt_1v98,phase_rms_deg$(comma)phase_ramp_pct$(comma)gain_rms_db$(comma)s11_db$(comma)s22_db,tt and 27 C at 1.62$(comma) 1.8 and 1.98 V)
	{ echo "insertion phase -arg S21 of each state, worst over 2.40 to 2.50 GHz"; echo; \
	  python3 scripts/supply_table.py $(SUPPLY_OUT)/run tt:tt_1v62 tt_1v98:tt tt_1v98:tt_1v62; } > $(SUPPLY_OUT)/phase.txt \
	  || { cat $(SUPPLY_OUT)/phase.txt; exit 1; }
	cat $(SUPPLY_OUT)/phase.txt

# THE MATCH ON THE DRAWN PORT SIDE
# The sparams bench with the L-matches taken out (studies/match.toml) at the three corners, the
# capacitor's corner from the lmatch_cap bench, and the L-match's two elements over a grid around it
# (studies/match_grid.py, design note 21).
MATCH_OUT := build/match
.PHONY: match-grid
match-grid: $(STAMP) extracted
	rm -rf $(MATCH_OUT)
	mkdir -p $(MATCH_OUT)
	sed 's#^\.include spice/lmatch\.spice$$#.include studies/lmatch_through.spice#' benches/sparams.sp > $(MATCH_OUT)/inner.sp
	test $$(grep -c '^\.include studies/lmatch_through\.spice$$' $(MATCH_OUT)/inner.sp) -eq 1 \
	  || { echo "match-grid: benches/sparams.sp does not include spice/lmatch.spice once" >&2; exit 1; }
	# the capacitor's row is held at tt only, so signoff exits 1 at slow and fast; the figure decides
	for c in tt slow fast; do $(SIGNOFF) sim signoff/lmatch_cap.toml lmatch_cap_shielded --corner $$c \
	  > $(MATCH_OUT)/lmatch_cap_$$c.log 2>&1; s=$$?; test $$s -le 1 || { tail -20 $(MATCH_OUT)/lmatch_cap_$$c.log; exit 1; }; done
	$(SIGNOFF) sim studies/match.toml sparams_inner --corner tt,slow,fast --samples 0 -j 3 --out $(MATCH_OUT)/run \
	  > $(MATCH_OUT)/run.log 2>&1; s=$$?; test $$s -le 1 || { tail -20 $(MATCH_OUT)/run.log; exit 1; }
	python3 studies/match_grid.py $(MATCH_OUT)/run $(MATCH_OUT) | tee $(MATCH_OUT)/summary.txt

# GAIN-CONTROL ATTENUATOR ALONE
# The attenuator between two 70 ohm ports at tt, slow and fast (studies/attenuator.toml, benches/atten_cell.sp),
# three runs at once. signoff sim exits 0 when every figure printed.
.PHONY: attenuator
ATTEN_OUT := build/attenuator
attenuator: $(STAMP)
	rm -rf $(ATTEN_OUT)
	mkdir -p $(ATTEN_OUT)
	$(SIGNOFF) sim studies/attenuator.toml atten_cell --corner tt,slow,fast --samples 0 -j 3 \
	  --out $(ATTEN_OUT)/run > $(ATTEN_OUT)/run.log 2>&1 || { cat $(ATTEN_OUT)/run.log; exit 1; }
	grep "^atten_cell" $(ATTEN_OUT)/run.log

# EVERY PHASE STATE AT EVERY ATTENUATION STATE
# 32 runs of the 16 attenuation states, GAIN_SWEEP_JOBS at a time, at CORNER (studies/gain_sweep.toml);
# the tables land in $(GAIN_SWEEP_OUT)/CORNER and the summary in $(GAIN_SWEEP_OUT)/CORNER.txt. About 10
# minutes at tt with 4 jobs. signoff sim exits 0 when every figure printed.
.PHONY: gain-sweep
GAIN_SWEEP_OUT := build/gain_sweep
GAIN_SWEEP_JOBS ?= 4
gain-sweep: $(STAMP) extracted
	@case "$(CORNER)" in tt|slow|fast) ;; *) echo "make gain-sweep: CORNER must be tt, slow or fast, not $(CORNER)" >&2; exit 1;; esac
	rm -rf $(GAIN_SWEEP_OUT)/$(CORNER)
	mkdir -p $(GAIN_SWEEP_OUT)
	GAIN_SWEEP_JOBS=$(GAIN_SWEEP_JOBS) $(SIGNOFF) sim studies/gain_sweep.toml gain_sweep --corner $(CORNER) --samples 0 \
	  --out $(GAIN_SWEEP_OUT)/$(CORNER) > $(GAIN_SWEEP_OUT)/$(CORNER).log 2>&1 \
	  || { tail -20 $(GAIN_SWEEP_OUT)/$(CORNER).log; exit 1; }
	cp $(GAIN_SWEEP_OUT)/$(CORNER)/spec/gain_sweep/$(CORNER)/command.log $(GAIN_SWEEP_OUT)/$(CORNER).txt
	cat $(GAIN_SWEEP_OUT)/$(CORNER).txt
