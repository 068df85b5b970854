# Block benches at the crossed corners, run by hand and kept out of CI: make crossings
# Figures land in build/crossings (CROSSINGS_DIR) as BENCH.CORNER.txt, and one row a figure in figures.csv.

CROSSINGS ?= slow_cold slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES ?= $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSINGS_DIR ?= build/crossings
CROSSINGS_ADAPT ?= $(CROSSINGS)

# figures as ngspice's echo prints them (name = value) and as its .meas prints them (name   =  value,
# or name=  value for names of 20 characters or more)
CROSSING_FIGURE := ^[A-Za-z_][A-Za-z0-9_]* *=  ?[-+0-9.eE]+$$
CROSSING_NAN := ^[A-Za-z_][A-Za-z0-9_]* *=  ?[-+]?(nan|inf)

.PHONY: crossings crossings-adapt

# A bench that fails or prints nothing is listed and makes the target fail once every run is done.
crossings: netlists
	@mkdir -p $(CROSSINGS_DIR)
	@rm -f $(CROSSINGS_DIR)/failed
	@echo "bench,corner,figure,value" > $(CROSSINGS_DIR)/figures.csv
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    echo "crossings: $$bench at $$corner"; \
	    log=build/signoff/blocks.sim.$$bench/spec/$$bench/$$corner/run.log; \
	    out=$(CROSSINGS_DIR)/$$bench.$$corner; \
	    $(MAKE) --no-print-directory bench BENCH=$$bench CORNER=$$corner > $$out.out 2>&1 \
	      || echo "$$bench $$corner: bench failed" >> $(CROSSINGS_DIR)/failed; \
	    grep -E '$(CROSSING_FIGURE)' $$log | sed -e 's/ *=  */ = /' > $$out.txt 2>/dev/null; \
	    test -s $$out.txt || echo "$$bench $$corner: no figures" >> $(CROSSINGS_DIR)/failed; \
	    grep -qiE '$(CROSSING_NAN)' $$log 2>/dev/null && echo "$$bench $$corner: a figure is not a number" >> $(CROSSINGS_DIR)/failed; \
	    cp $$log $$out.log 2>/dev/null; \
	    sed -e "s/^\([^ ]*\) = \(.*\)$$/$$bench,$$corner,\1,\2/" $$out.txt >> $(CROSSINGS_DIR)/figures.csv; \
	  done; \
	done
	@if test -s $(CROSSINGS_DIR)/failed; then cat $(CROSSINGS_DIR)/failed; exit 1; fi

# The adapt bench of signoff/lane.toml at the crossings, one corner at a time (3 to 5 minutes each).
# Its figures land in adapt.CORNER.txt and adapt.csv, to be read against the lane's limits. Each corner
# gets its own output folder, because signoff clears the folder it is given. The configuration carries the
# lane's [[cell]] tables, so out_stage runs from its extraction as in the lane's own adapt bench.
crossings-adapt: netlists layout
	@mkdir -p $(CROSSINGS_DIR)
	@rm -f $(CROSSINGS_DIR)/adapt.failed
	$(PYTHON) -m txlane.blocks $(CROSSINGS_DIR)/adapt.toml --adapt
	@echo "corner,figure,value" > $(CROSSINGS_DIR)/adapt.csv
	@for corner in $(CROSSINGS_ADAPT); do \
	  echo "crossings-adapt: $$corner"; \
	  log=$(CROSSINGS_DIR)/adapt.$$corner.sim/spec/adapt/$$corner/command.log; \
	  out=$(CROSSINGS_DIR)/adapt.$$corner; \
	  signoff sim $(CROSSINGS_DIR)/adapt.toml adapt --corner $$corner --out $$out.sim > $$out.out 2>&1 \
	    || echo "adapt $$corner: bench failed" >> $(CROSSINGS_DIR)/adapt.failed; \
	  grep -E '$(CROSSING_FIGURE)' $$log | sed -e 's/ *=  */ = /' > $$out.txt 2>/dev/null; \
	  test -s $$out.txt || echo "adapt $$corner: no figures" >> $(CROSSINGS_DIR)/adapt.failed; \
	  grep -qiE '$(CROSSING_NAN)' $$log 2>/dev/null && echo "adapt $$corner: a figure is not a number" >> $(CROSSINGS_DIR)/adapt.failed; \
	  cp $$log $$out.log 2>/dev/null; \
	  sed -e "s/^\([^ ]*\) = \(.*\)$$/$$corner,\1,\2/" $$out.txt >> $(CROSSINGS_DIR)/adapt.csv; \
	done
	@if test -s $(CROSSINGS_DIR)/adapt.failed; then cat $(CROSSINGS_DIR)/adapt.failed; exit 1; fi
