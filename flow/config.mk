# melclk_ctrl on sky130hd
export DESIGN_NAME     = melclk_ctrl
export DESIGN_NICKNAME = melclk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/melclk_ctrl.sdc
export MELCLK_SDC         = $(SDC_FILE)

# Time and repair at the slow and fast corners
# The kit has no library at 1.71 V and 125 C, so ss at 1.60 V and 100 C stands for the slow corner.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the cross-domain gates of hold, park and lock
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep.tcl

# Repair after the tree with the port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export OR_SEED   = 1
export NUM_CORES = 2

# Map for pclk at the slow corner
# Synthesis maps with the typical library, which is about twice as fast as the slow one, so ABC
# gets half of pclk's 3.333 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 1667
