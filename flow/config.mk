export PLATFORM = asap7
export DESIGN_NAME = tileclk_ctrl
export DESIGN_NICKNAME = tileclk_ctrl

# flow/ and rtl/ side by side in the run folder
export TILECLK_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export TILECLK_RTL := $(abspath $(TILECLK_FLOW)/../rtl)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/tileclk_cosim.sv,$(sort $(wildcard $(TILECLK_RTL)/*.sv)))
export SDC_FILE = $(TILECLK_FLOW)/constraint.sdc

# adders go to plain gates because hold repair stops with ODB-1200 on the kit's
# two-output adder cells
export ADDER_MAP_FILE =

# the flow unsets SDC_FILE before the cts hooks run
export TILECLK_SDC = $(SDC_FILE)

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.35

# one free site beside every cell, so pin access has no abutting neighbours to
# pattern and takes a fifth of the CPU
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair once the tree is built, with the port budgets moved onto it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TILECLK_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# routing
# pin access runs once, in global route, and detailed route reads the access
# points back from the database; the other arguments are the flow's defaults
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the bench reads its own slack report, so the stage metrics are not needed
export SKIP_REPORT_METRICS = 1
