FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = felbiquad_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/felbiquad_trim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is erased before cts, so the post-cts hook reads the SDC under this name
export FELBIQUAD_SDC = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# slow and fast corners, each repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# clock tree, Liberty's fanout limit of 8 binds it too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# timing repair after the tree, once the SDC has seen the built clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed after routing can break spacing to wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
