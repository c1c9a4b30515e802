# krebb_ctrl on sky130hd, run by flow/ctrl_flow.sh from its run folder
export DESIGN_NAME = krebb_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KREBB_ROOT)/rtl/krebb_ctrl.sv
export SDC_FILE      = $(KREBB_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The cell library has no Liberty at 1.4 V and 0 C or at 1.8 V and 70 C, so we take the
# nearest views that bound them: ss at 1.40 V and -40 C, ff at 1.95 V and -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED   = 1
export NUM_CORES = 2
