# The model's margin scan of the trained point at typ, slow and fast, run by hand and kept out of CI:
# make margin-scan. Each corner's figures land in build/margin (MARGIN_DIR) as margin.CORNER.txt and its scan
# as margin_scan.CORNER.csv, and the three scans are drawn as doc/plots/margin_scan.png.

MARGIN_CORNERS ?= typ slow fast
MARGIN_DIR ?= build/margin

.PHONY: margin-scan

# Each corner gets its own output folder, because signoff clears the folder it is given. A corner that
# fails or leaves no scan is listed, and the plot is not drawn.
margin-scan: netlists layout
	@mkdir -p $(MARGIN_DIR)
	@rm -f $(MARGIN_DIR)/failed
	$(PYTHON) -m txlane.blocks $(MARGIN_DIR)/margin.toml --margin
	@for corner in $(MARGIN_CORNERS); do \
	  echo "margin-scan: $$corner"; \
	  run=$(MARGIN_DIR)/margin.$$corner.sim/spec/margin/$$corner; \
	  out=$(MARGIN_DIR)/margin.$$corner; \
	  rm -f $$out.txt $(MARGIN_DIR)/margin_scan.$$corner.csv; \
	  signoff sim $(MARGIN_DIR)/margin.toml margin --corner $$corner --out $$out.sim > $$out.out 2>&1 \
	    || echo "margin $$corner: bench failed" >> $(MARGIN_DIR)/failed; \
	  grep -E '$(CROSSING_FIGURE)' $$run/command.log | sed -e 's/ *=  */ = /' > $$out.txt 2>/dev/null; \
	  test -s $$out.txt || echo "margin $$corner: no figures" >> $(MARGIN_DIR)/failed; \
	  cp $$run/margin_scan.csv $(MARGIN_DIR)/margin_scan.$$corner.csv 2>/dev/null \
	    || echo "margin $$corner: no scan" >> $(MARGIN_DIR)/failed; \
	done
	@if test -s $(MARGIN_DIR)/failed; then cat $(MARGIN_DIR)/failed; exit 1; fi
	$(PYTHON) -m txlane.model.margin --plot $(foreach corner,$(MARGIN_CORNERS),$(corner)=$(MARGIN_DIR)/margin_scan.$(corner).csv)
