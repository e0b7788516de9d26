# fll_logic through the kit's ORFS flow, run as: python3 -m fll.flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = fll_logic
export DESIGN_NICKNAME = fll_logic
export PLATFORM = ihp-sg13g2

# The netlist that the loop simulates goes in as it is, with no synthesis of its own
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/logic/fll_logic.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Both Liberty corners, from the kit, as for the loop's SDF
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Every cell of the netlist is dont_touch, lifted only while the grid connects
# the supplies. The pin cells already buffer the ports.
export POST_SYNTH_TCL = $(FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/pdn_connect.tcl
export POST_PDN_TCL = $(FLOW_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1

# Repair aims 50 ps past zero hold slack. It can add no cell to this netlist, so
# a shortfall stops the flow (RSZ-3009 in CTS, seen with a 0.5 ns margin).
export HOLD_SLACK_MARGIN = 0.05

# The power ring needs a core of 100 um
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# No clock tree (clock_roots.tcl). Should one be built, Liberty's fanout limit
# of 8 binds it too.
export PRE_CTS_TCL = $(FLOW_DIR)/clock_roots.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, which the platform's miss, and 30% of every
# routing layer held back in global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner and open supply pins, for fll.flow
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_reports.tcl
