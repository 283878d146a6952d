export DESIGN_NAME = virma_search
export DESIGN_NICKNAME = virma_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(VIRMA_ROOT)/rtl/virma_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VIRMA_ROOT)/flow/virma_search.sdc
export VIRMA_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# CLOCK GATE
export PRE_FLOORPLAN_TCL = $(VIRMA_ROOT)/flow/keep_clock_gate.tcl

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VIRMA_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Without its dummy loads: ORFS's final images hang on a dummy load's
# unconnected output (GUI-0111).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
