export DESIGN_NAME = lna_trim
export PLATFORM    = sky130hd

export LNA_FLOW     := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LNA_FLOW)/../rtl/lna_trim.sv
export SDC_FILE      = $(LNA_FLOW)/lna_trim.sdc

# CORNERS
# At 1.6 V the kit's cells are slower cold than hot, and at 1.95 V faster hot than
# cold (inv_1 in its views). The kit has no view above 1.95 V, so the fast corner
# sits 30 mV inside the operating range.
KIT_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.45

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export DETAILED_ROUTE_END_ITERATION = 20

export POST_FINAL_REPORT_TCL = $(LNA_FLOW)/slack.tcl
