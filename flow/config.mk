# tx_logic on the kit's stock OpenROAD flow, read from the run-time copy that flow/run.py makes
LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/tx_logic.sdc
export LOGIC_SDC = $(SDC_FILE)
# The platform would take the period from the SDC's first -period, which there is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 6400

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so a leaf takes at most 8 sinks and the root is
# buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired after the tree in post_cts.tcl, once the port budgets can follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl

# route
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl
# The fill goes in after detailed routing, and we leave the platform's decap cells out of it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
