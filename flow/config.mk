export DESIGN_NAME = titrel_rotation
export DESIGN_NICKNAME = titrel_rotation
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TITREL_ROOT)/rtl/titrel_rotation.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TITREL_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time post_cts.tcl runs
export TITREL_SDC = $(SDC_FILE)
# ABC maps for the typical Liberty and would size the rotation for the 125 ns period; 1 ns there is about
# 2 ns at the slow corner, inside the 2.5 ns that T has to reach S
export ABC_CLOCK_PERIOD_IN_PS = 1000
export NUM_CORES = 2

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TITREL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TITREL_ROOT)/flow/fastroute.tcl

# clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired once the tree is built, on the SDC read again with its clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TITREL_ROOT)/flow/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
