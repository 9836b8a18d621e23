export DESIGN_NAME = subpix_seq
export DESIGN_NICKNAME = subpix_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SUBPIX_ROOT)/rtl/subpix_seq.sv
export SDC_FILE = $(SUBPIX_ROOT)/flow/subpix_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless both are named
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# timing repair after the tree runs in post_cts.tcl, with the SDC read again on propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SUBPIX_ROOT)/flow/post_cts.tcl
export SUBPIX_SDC = $(SDC_FILE)

export NUM_CORES ?= 2
