export DESIGN_NAME = bist
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(BIST_ROOT)/rtl/bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BIST_ROOT)/flow/bist/bist.sdc

# LIBERTY CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
