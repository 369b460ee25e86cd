# iqmod_logic on sky130hd

export DESIGN_NAME = iqmod_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/iqmod_logic.sv)
export SDC_FILE = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# Time at both Liberty extremes
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A 75 um core keeps utilization near 40% with the calibration and takes
# several straps on both met4 and met5 from the platform grid.
export DIE_AREA = 0 0 85 85
export CORE_AREA = 5 5 80 80

export NUM_CORES = 2
