export DESIGN_NAME = dds_front
export DESIGN_NICKNAME = dds_front
export PLATFORM = dds11t

export VERILOG_FILES = $(BLOCK_DIR)/rtl/dds_front.v
export SDC_FILE ?= $(BLOCK_DIR)/dds_front.sdc

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.62

# Port budgets count from the mean clock arrival, so timing is repaired once the tree is built,
# with the SDC sourced again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl
export BLOCK_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.02
