# Trim register of the Gigrail LDO through the stock ORFS flow on ihp-sg13g2

GIGRAIL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GIGRAIL_ROOT := $(patsubst %/,%,$(dir $(GIGRAIL_FLOW)))

export DESIGN_NAME = gigrail_trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GIGRAIL_ROOT)/rtl/gigrail_trim_reg.sv
export SDC_FILE = $(GIGRAIL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power grid needs a core at least 53.6 um on each side for its top-metal straps, and
# 17.5 um around it for the ring, so the core is far larger than the dozen cells would want.
export DIE_AREA = 0 0 92.16 98.28
export CORE_AREA = 17.28 17.01 74.88 81.27
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(GIGRAIL_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too: leaves take 8 sinks at most, and the root gets
# a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(GIGRAIL_FLOW)/fastroute.tcl

# fill cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
