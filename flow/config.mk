FLOW_SOURCES := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_SOURCES)constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# the SDC is sourced again once the clock tree is built, and the flow unsets SDC_FILE by then
export SEQUENCER_SDC = $(SDC_FILE)

# EN gates the address latches' clock, and the stock metrics report never ends
# its report_checks -from on such an input
export SKIP_REPORT_METRICS = 1

# timing corners
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement, with a core wide enough for the platform's TopMetal2 straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# clock tree, with the Liberty fanout limit of 8 on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)post_cts.tcl

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_SOURCES)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)fastroute.tcl

# fill only, because decap cells added after detailed routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
