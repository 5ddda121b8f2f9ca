# davit_logic on the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG; flow/run.sh sets WORK_HOME (build/flow)
# and NUM_CORES. Paths count from this file's folder, so any working folder serves.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DAVIT_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME = davit_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DAVIT_ROOT)/rtl/davit_logic.sv
export SDC_FILE      = $(FLOW_SRC)/constraints.sdc

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one OpenROAD run:
# repair sees both. SLOW_LIB_FILES and FAST_LIB_FILES are the platform's own.
export CORNERS = slow fast
# Hold is repaired to 50 ps past zero: repair works on estimated parasitics, the figures
# come from the final extraction (OpenRCX).
export HOLD_SLACK_MARGIN = 0.05

# About 110 cells, 1,700 um2. A small core at 40 % leaves the router room between the
# power rings (the platform's CORE_MARGIN, 17.5 um) and the rows.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# IHP's Liberty caps fanout at 8, the clock tree's too: leaves of 8 sinks at most, and
# buffers along the root every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid and a global-routing reserve (see each file).
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Filler only: the kit's decap cells are left out of the fill list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst setup and hold slack of each corner, inside the final report's OpenROAD process (after OpenRCX),
# for flow/flow_figures.py.
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_slack.tcl
