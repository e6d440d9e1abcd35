# Encoder on sky130hd, for the stock ORFS Makefile

export DESIGN_NAME = nesaf_encoder
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/nesaf_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/nesaf_encoder.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The kit's slow views are at 1.60 V, below the chip's 1.7 V. At that supply the cold view is
# slower than the hot one on the D outputs, so the flow repairs and times both.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1
