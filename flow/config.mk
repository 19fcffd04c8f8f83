# Nevtik counter flow settings

export DESIGN_NAME = nevtik_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEVTIK_ROOT)/rtl/nevtik_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NEVTIK_ROOT)/flow/constraint.sdc

# Keep the SDC path for the hook after the clock tree, where SDC_FILE is gone
export NEVTIK_SDC = $(NEVTIK_ROOT)/flow/constraint.sdc

# Time and repair both corners
NEVTIK_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NEVTIK_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(NEVTIK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Let ABC build the counters' adders for speed, because the kit's ripple half adders miss 10 ns at the slow corner
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 10000

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree in the hook, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NEVTIK_ROOT)/flow/post_cts.tcl

# Pad the tie cell before every legalisation
export PRE_GLOBAL_PLACE_TCL = $(NEVTIK_ROOT)/flow/pad_ties.tcl
export PRE_RESIZE_TCL = $(NEVTIK_ROOT)/flow/pad_ties.tcl
export PRE_DETAIL_PLACE_TCL = $(NEVTIK_ROOT)/flow/pad_ties.tcl
export PRE_CTS_TCL = $(NEVTIK_ROOT)/flow/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NEVTIK_ROOT)/flow/pad_ties.tcl

# Build the clock tree from small buffers, because it drives fewer than a hundred sinks
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
