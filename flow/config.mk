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
# A low strip of ten rows, so that the logic fits above the DAC in the
# macro's corner furthest from rf_in. The clock, pd and done sit on the top
# edge, which is the macro's, and cmp and the code on the right edge, next to
# the interface cells.
export DIE_AREA = 0 0 120.06 38.08
export CORE_AREA = 5.52 5.44 114.54 32.64
export PLACE_DENSITY = 0.5

# Magic's full rules find the kit's clkdlybuf4s15 cells short of poly around a
# poly contact (licon.8a), so hold repair takes other delay cells.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
export IO_CONSTRAINTS = $(VIRMA_ROOT)/flow/pins.tcl
export PDN_TCL = $(VIRMA_ROOT)/flow/pdn.tcl

# CLOCK GATE
export PRE_FLOORPLAN_TCL = $(VIRMA_ROOT)/flow/keep_clock_gate.tcl

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VIRMA_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Without its dummy loads: ORFS's final images hang on a dummy load's
# unconnected output (GUI-0111).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
