KLD_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KLD_ROOT := $(patsubst %/,%,$(dir $(KLD_FLOW)))
KLD_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = kld_top
export DESIGN_NICKNAME = kld_top
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(sort $(wildcard $(KLD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KLD_FLOW)/kld_top.sdc
export LIB_FILES = $(KLD_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
# abc targets the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 4000

# the flow unsets SDC_FILE before the post-CTS hook, which reads the SDC again
export KLD_SDC = $(SDC_FILE)

# corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KLD_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KLD_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(KLD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KLD_FLOW)/fastroute.tcl

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KLD_FLOW)/post_cts.tcl

# route and finish
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
