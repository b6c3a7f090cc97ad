project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = mbist
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(project)/rtl/mbist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/constraint.sdc

# The flow drops SDC_FILE before clock tree synthesis, so post_cts.tcl finds the SDC here.
export MBIST_SDC = $(SDC_FILE)

# The platform's Liberty is an older release than the kit's, so both corners time the kit's.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(project)/flow/tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after post_cts.tcl reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(project)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# Decap cells break the kit's rule M1.b, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
export OR_SEED = 1
