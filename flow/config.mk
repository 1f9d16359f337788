export COUNTER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = tile_control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/gray_counter.sv $(COUNTER_ROOT)/rtl/tile_control.sv
export SDC_FILE      = $(COUNTER_ROOT)/flow/constraint.sdc
export COUNTER_SDC   = $(SDC_FILE)

# FLOORPLAN
# The core margin leaves room for the platform's power rings on the top metals. A core much
# narrower than 60 um leaves no room for its TopMetal2 stripes (PDN-0185).
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 17.5 17.5 142.5 142.5

# PLACEMENT
# Cells spread looser than the platform's 0.65 leave the detailed router fewer violations to repair.
export PLACE_DENSITY = 0.40

# SYNTHESIS
# Without dfrbpq, the registers that reset to one (gray[7], blank, pre_b) are mapped to dfrbp and
# drive their port from Q_N. With it, synthesis puts an inverter between the register and the port.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits fanout to 8, and the tree's leaves are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree is built (post_cts.tcl), after the SDC is sourced again with
# the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_ROOT)/flow/post_cts.tcl

# ROUTING
# The platform's tracks miss the cells' grid, which slows the detailed router.
export MAKE_TRACKS   = $(COUNTER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_ROOT)/flow/fastroute.tcl

# FILL WITHOUT DECAPS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
