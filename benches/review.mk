# Review runs kept out of CI: make review-topup, review-coil-bounds, review-tail-dac, or review for all three
# Figures land in build/review (REVIEW_DIR) as NAME.CORNER.txt, one per run, with each run's log beside it.

REVIEW_DIR ?= build/review
REVIEW_COIL_CORNERS ?= typ slow fast
REVIEW_TAIL_DAC_CORNERS ?= typ slow fast

# figures as echo and .meas print them, as in crossings.mk
REVIEW_FIGURE := ^[A-Za-z_][A-Za-z0-9_]* *=  ?[-+0-9.eE]+$$
REVIEW_NAN := ^[A-Za-z_][A-Za-z0-9_]* *=  ?[-+]?(nan|inf)

# coil bounds: name, then the parameters passed to the bench
REVIEW_COIL_CASES := nominal:lscale=1,cscale=1,zscale=1 coil:lscale=0.9,cscale=1.3,zscale=1 \
  coil_termination:lscale=0.9,cscale=1.3,zscale=1.1

.PHONY: review review-topup review-coil-bounds review-tail-dac

review: review-topup review-coil-bounds review-tail-dac

# The stage decks of benches/stage at the corners of benches/corners.toml, on the extracted output stage
# unless a run asks for the schematic.
$(REVIEW_DIR)/review.toml: benches/corners.toml benches/review.mk
	@mkdir -p $(REVIEW_DIR)
	@{ cat benches/corners.toml; echo; \
	  echo '[library]'; \
	  echo 'cells = ["predriver", "pad_esd", "out_stage"]'; \
	  echo 'schematic = "build/netlists/{cell}.spice"'; echo; \
	  echo '[[cell]]'; echo 'name = "out_stage"'; echo 'layout = "build/layout/out_stage.gds"'; echo; \
	  echo '[[bench]]'; echo 'name = "topup"'; echo 'deck = "benches/stage/topup.sp"'; echo 'minutes = 60'; echo; \
	  echo '[[bench]]'; echo 'name = "coil_bounds"'; echo 'deck = "benches/stage/coil_bounds.sp"'; echo 'minutes = 30'; \
	} > $@

# A run that fails, prints no figure or prints a figure that is not a number makes the target fail.
define review_collect
	grep -E '$(REVIEW_FIGURE)' $(1) | sed -e 's/ *=  */ = /' > $(2) 2>/dev/null; \
	test -s $(2) || { echo "$(2): no figures"; exit 1; }; \
	if grep -qiE '$(REVIEW_NAN)' $(1); then echo "$(1): a figure is not a number"; exit 1; fi; \
	if grep -qE '^Error' $(1); then grep -E '^Error' $(1); exit 1; fi
endef

# Case 42: the top-up against REP's time constant and at termination code 0, fast corner, schematic as
# the top-up was sized
review-topup: netlists $(REVIEW_DIR)/review.toml
	signoff sim $(REVIEW_DIR)/review.toml topup --corner fast --schematic --out $(REVIEW_DIR)/topup.fast.sim \
	  > $(REVIEW_DIR)/topup.fast.out 2>&1 || { tail -20 $(REVIEW_DIR)/topup.fast.out; exit 1; }
	@cp $(REVIEW_DIR)/topup.fast.sim/spec/topup/fast/run.log $(REVIEW_DIR)/topup.fast.log
	@$(call review_collect,$(REVIEW_DIR)/topup.fast.log,$(REVIEW_DIR)/topup.fast.txt)
	@cat $(REVIEW_DIR)/topup.fast.txt

# Case 44: return loss at the coil model's bounds, on the extraction
review-coil-bounds: netlists layout $(REVIEW_DIR)/review.toml
	@for corner in $(REVIEW_COIL_CORNERS); do \
	  for item in $(REVIEW_COIL_CASES); do \
	    case=$${item%%:*}; values=$${item#*:}; at=$$(echo $$values | sed -e 's/,/ --at /g'); \
	    out=$(REVIEW_DIR)/coil_bounds.$$case.$$corner; \
	    echo "review-coil-bounds: $$case at $$corner"; \
	    signoff sim $(REVIEW_DIR)/review.toml coil_bounds --corner $$corner --at $$at --out $$out.sim > $$out.out 2>&1 \
	      || { tail -20 $$out.out; exit 1; }; \
	    log=$$(find $$out.sim/spec/coil_bounds -name run.log | head -1); \
	    test -n "$$log" || { echo "$$out: no run log"; exit 1; }; \
	    cp $$log $$out.log; \
	    $(call review_collect,$$out.log,$$out.txt); \
	  done; \
	done
	@grep -H -E '^(n_code|return_loss_db|wave_return_loss_db|zout_100mhz_ohm_1) ' $(REVIEW_DIR)/coil_bounds.*.txt

# tail_dac11's starting points, supply and reference cycles and the lane's optran start, 8 minutes a corner
review-tail-dac: netlists
	@mkdir -p $(REVIEW_DIR)
	@for corner in $(REVIEW_TAIL_DAC_CORNERS); do \
	  out=$(REVIEW_DIR)/tail_dac.$$corner; \
	  echo "review-tail-dac: $$corner"; \
	  $(MAKE) --no-print-directory bench BENCH=tail_dac CORNER=$$corner > $$out.out 2>&1 || { tail -20 $$out.out; exit 1; }; \
	  cp build/signoff/blocks.sim.tail_dac/spec/tail_dac/$$corner/run.log $$out.log; \
	  $(call review_collect,$$out.log,$$out.txt); \
	done
	@grep -H -E '^dac11_(ns_|nodeset|cycle|refcycle|optran|c839_0v9_ua)' $(REVIEW_DIR)/tail_dac.*.txt
