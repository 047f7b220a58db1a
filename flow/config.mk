# KTM_ROOT is the project's root, which ktm.flow passes to the flow
$(if $(KTM_ROOT),,$(error KTM_ROOT must name the project's root))

export DESIGN_NAME = ktm_trim_reg
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KTM_ROOT)/rtl/ktm_trim_reg.sv
export SDC_FILE = $(KTM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The kit's Liberty limits fanout to 8, which binds the tree's leaves and its root as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the cells' own pitches
export MAKE_TRACKS = $(KTM_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KTM_ROOT)/flow/fastroute.tcl

# Decap cells placed as fill after routing break the rules, so fill takes fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
