# Test checker on the stock sg13g2_stdcell flow

export DESIGN_NAME = test_checker
export DESIGN_NICKNAME = test_checker
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/test_checker.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty at both corners
# The platform carries an older revision of the same Liberty. The kit's own is read here
# so that the flow repairs against what the sign-off timing reads.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Hold margin
# The sign-off timing derates every delay by 5%, which the flow's own repair does not see.
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's Liberty limits every fanout to 8, the clock tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's tracks miss the cells' grid, so they are laid again on it, and global
# routing keeps 30% of each layer free.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fixed router seed
export OR_SEED = 1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
