# STUDIES OUTSIDE CI
# Each study runs at most three ngspice runs at once and keeps every run's log under its build folder.

.PHONY: inductor-q rating

# INDUCTOR Q AT SLOW
# The sparams bench at the slow corner with the inductors' Q at 10, 12 and 14 (design review E3).
INDUCTOR_Q_OUT := build/inductor_q
INDUCTOR_Q_CORNERS := slow_q10 slow_q12 slow_q14
INDUCTOR_Q_FIGURES := gain_rms_db il_avg_db phase_rms_deg

# signoff exits 1 when a row is missed (gain_rms at Q = 10 is expected to), so a run counts as failed
# only when it exits otherwise or leaves a figure unprinted.
inductor-q: $(STAMP) extracted
	rm -rf $(INDUCTOR_Q_OUT)
	mkdir -p $(INDUCTOR_Q_OUT)
	for c in $(INDUCTOR_Q_CORNERS); do \
	  ( /usr/bin/time -q -f "$$c: %e s elapsed, %U s user, %S s system" -o $(INDUCTOR_Q_OUT)/$$c.time \
	      $(SIGNOFF) sim studies/inductor_q.toml sparams --corner $$c --samples 0 --out $(INDUCTOR_Q_OUT)/$$c \
	      > $(INDUCTOR_Q_OUT)/$$c.log 2>&1; echo $$? > $(INDUCTOR_Q_OUT)/$$c.status ) & \
	done; wait
	{ echo "sparams bench, studies/inductor_q.toml, extracted switch array"; \
	  echo "slow corner (ss, 1.62 V, 85 C, res and cap high), ind_q12_q set by the corner"; \
	  echo; \
	  printf '%-10s %4s' corner q; printf ' %14s' $(INDUCTOR_Q_FIGURES); echo "  run folder"; \
	  for c in $(INDUCTOR_Q_CORNERS); do \
	    printf '%-10s %4s' $$c $${c#slow_q}; \
	    for f in $(INDUCTOR_Q_FIGURES); do \
	      v=$$(grep -s -m1 -oP "^$$f = \K\S+" $(INDUCTOR_Q_OUT)/$$c/spec/sparams/$$c/post.log); \
	      printf ' %14s' "$${v:-missing}"; \
	    done; echo "  $(INDUCTOR_Q_OUT)/$$c/spec/sparams/$$c"; \
	  done; \
	  echo; cat $(INDUCTOR_Q_OUT)/*.time; } > $(INDUCTOR_Q_OUT)/summary.txt
	cat $(INDUCTOR_Q_OUT)/summary.txt
	@fail=0; for c in $(INDUCTOR_Q_CORNERS); do \
	  s=$$(cat $(INDUCTOR_Q_OUT)/$$c.status); \
	  if [ "$$s" != 0 ] && [ "$$s" != 1 ]; then echo "inductor-q: $$c exited $$s (see $(INDUCTOR_Q_OUT)/$$c.log)" >&2; fail=1; fi; \
	done; \
	if grep -q missing $(INDUCTOR_Q_OUT)/summary.txt; then echo "inductor-q: a figure is missing" >&2; fail=1; fi; \
	exit $$fail

# INPUT-POWER RATING AT 1.98 V
# Every state at tt, 27 C and 1.98 V, at +9 and +12 dBm: the input where the most negative gate-to-well
# voltage of either varactor of a pair reaches -2.071 V, linear in source amplitude. One state also
# runs +10.5 dBm to check that line. State 23 was the lowest with the single varactors of decision D2.
RATING_OUT := build/rating
RATING_STATES := $(shell seq -s, 0 31)
RATING_CHECK_STATE := 23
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
