# kalora_logic through the stock OpenROAD flow on ihp-sg13g2
KALORA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KALORA_ROOT := $(abspath $(KALORA_FLOW)/..)

export DESIGN_NAME = kalora_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KALORA_ROOT)/rtl/kalora_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KALORA_FLOW)/kalora_logic.sdc

# ORFS drops SDC_FILE before clock tree synthesis, so the hook reads this one.
export KALORA_SDC = $(SDC_FILE)

# repair at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's track script swaps the pitches of the technology LEF, so
# ours puts Metal1 to Metal5 at 0.48 um across and 0.42 um up.
export MAKE_TRACKS = $(KALORA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KALORA_FLOW)/fastroute.tcl

# Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so the timing repair runs in the
# post-CTS hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KALORA_FLOW)/post_cts.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for the figures
export POST_FINAL_REPORT_TCL = $(KALORA_FLOW)/corner_slack.tcl

export OR_SEED = 7
export NUM_CORES = 2
