# Block benches at the crossed corners, run by hand and kept out of CI: make crossings
# Figures land in build/crossings (CROSSINGS_DIR) as BENCH.CORNER.txt, and one row a figure in figures.csv.

CROSSINGS ?= slow_cold slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES ?= $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSINGS_DIR ?= build/crossings

.PHONY: crossings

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
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$' $$log > $$out.txt 2>/dev/null; \
	    test -s $$out.txt || echo "$$bench $$corner: no figures" >> $(CROSSINGS_DIR)/failed; \
	    cp $$log $$out.log 2>/dev/null; \
	    sed -e "s/^\([^ ]*\) = \(.*\)$$/$$bench,$$corner,\1,\2/" $$out.txt >> $(CROSSINGS_DIR)/figures.csv; \
	  done; \
	done
	@if test -s $(CROSSINGS_DIR)/failed; then cat $(CROSSINGS_DIR)/failed; exit 1; fi
