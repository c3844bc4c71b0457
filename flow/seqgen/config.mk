export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = seqgen
export DESIGN_NICKNAME = seqgen
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/seqgen.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/seqgen/constraint.sdc

# ABC's area script gives this design shorter paths at floorplan than its speed script.
export ABC_AREA = 1

# corners repaired by the flow
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# The platform allows only sizing in place, so the buffers that repair inserts stay at
# their smallest drive and long nets end in chains of them. The override is needed
# because the platform's setting is read after this file.
override export MATCH_CELL_FOOTPRINT = 0

# floorplan
# The core sits 20.16 um inside the die, a multiple of both track pitches, so that
# the tracks stay on the cell grid and the power ring fits.
export DIE_AREA = 0 0 407.04 406.98
export CORE_AREA = 20.16 20.16 386.88 386.82
export PLACE_DENSITY = 0.60

# A free site on each side of every cell leaves Metal2 tracks for pin access and
# shortens detailed routing by about a quarter.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/seqgen/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/seqgen/fastroute.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# fill
# Decap cells are left out because their Metal1 inside the row can clash with the
# routing, which is already in place when fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
