PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK ?= ihp-sg13g2

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists channel layout lane test unit signoff signoff-lane signoff-out_stage plots clean bench power

all: netlists channel layout

netlists: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem folder
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@

layout: build/layout/out_stage.gds

build/layout/out_stage.gds: layout/out_stage.tcl layout/devices.py layout/build.sh
	sh layout/build.sh

channel:
	$(PYTHON) -m txlane.channel --check

lane: all
	signoff sim signoff/lane.toml lane --corner typ

# one block bench at one corner of benches/corners.toml, e.g. make bench BENCH=out_stage CORNER=slow_cold
CORNER ?= typ
bench: netlists
	$(PYTHON) -m txlane.blocks build/blocks.toml
	signoff sim build/blocks.toml $(BENCH) --corner $(CORNER)

# the supply power of every block of the lane at one corner, outside CI (about 20 minutes at typ)
power: all
	$(PYTHON) -m txlane.power configure build/power.toml
	signoff sim build/power.toml power --corner $(CORNER)

include benches/crossings.mk benches/margin.mk benches/review.mk

plots: all
	$(PYTHON) -m txlane.plots

# The unit tests take a few minutes on one core, so they run beside the sign-off.
test: all
	$(MAKE) --no-print-directory -j3 --output-sync=target unit signoff-lane signoff-out_stage

unit:
	$(PYTHON) -m pytest -q tests

signoff: signoff-lane signoff-out_stage

# explicit rules, since make applies no pattern rule to a phony target
signoff-lane:
	signoff run signoff/lane.toml

signoff-out_stage:
	signoff run signoff/out_stage.toml

clean:
	rm -rf build
