export DESIGN_NAME = ks_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ks_decimator.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ks_decimator.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# the kit's slowest and fastest views for the cells that synthesis picks (python3 -m klover.liberty_views)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export OR_SEED = 7
