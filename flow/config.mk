# rx_digital on the kit's stock ORFS flow; paths count from the project's root

export DESIGN_NAME = rx_digital
export PLATFORM = ihp-sg13g2

# The package goes first, as slang reads the files in order.
export VERILOG_FILES = rtl/rx_map_pkg.sv $(filter-out rtl/rx_map_pkg.sv,$(sort $(wildcard rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this one.
export LANE_SDC = flow/constraint.sdc

# two threads, as the flow shares the CI machine with the ngspice benches
export NUM_CORES = 2

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners with 50 ps to spare, as the bench times each corner in a session of its own.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing is repaired in POST_CTS_TCL, after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Fill goes in after detailed routing, so it takes only cells whose Metal1 is the rails. A decap's
# inner Metal1 would land on routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
