# trim_calibration on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_calibration
export DESIGN_NICKNAME = trim_calibration
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_calibration.sdc

# corners
# At 1.4 V the cold ss view is slower than the hot one, and the cold ff view
# at 1.95 V is the fastest, so these two bound setup and hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 42
