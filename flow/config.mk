# Correlator on sky130hd through the stock flow (run by flow/run.sh)
export DESIGN_NAME = correlator
export PLATFORM = sky130hd

export VERILOG_FILES = $(COEWAKE_ROOT)/rtl/correlator.sv
export SDC_FILE = $(COEWAKE_ROOT)/flow/correlator.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# slow and fast corners repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree is done by post_cts.tcl, which reads the constraints
# again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COEWAKE_ROOT)/flow/post_cts.tcl
export CORRELATOR_SDC = $(SDC_FILE)

export NUM_CORES = 2
