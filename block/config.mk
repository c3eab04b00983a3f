export DESIGN_NAME = tmr_adder
export PLATFORM = ihp-sg13g2

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK := $(ROOT)/block

export VERILOG_FILES = $(BLOCK)/tmr_adder.v
export SDC_FILE = $(BLOCK)/tmr_adder.sdc

# abc stops with an assertion on a library without two-input gates, so the adders and votes are mapped before it:
# extract_fa and block/fuma_map.v turn the adders into FA_X1, the sized copy into FAP_X1 and the votes into MAJ3_X1,
# MAJ3P_X1, and MIN3_X1 with INV_X1; the vote modules and the sized copy reach synthesis as empty boxes
export ADDER_MAP_FILE = $(BLOCK)/fuma_map.v
export SYNTH_BLACKBOXES = vote vote_sized vote_inverted adder4_sized
# the whole synthesis log, in which the block check reads that abc found nothing to map
export YOSYS_FLAGS =

# the library in place of the platform's cells
export SC_LEF = $(ROOT)/lef/fuma_site.lef
export ADDITIONAL_LEFS = $(addprefix $(ROOT)/lef/,INV_X1.lef BUF_X2.lef TIE.lef MIN3_X1.lef MAJ3_X1.lef MAJ3P_X1.lef FA_X1.lef FAP_X1.lef FILL1.lef FILL4.lef)
export TYP_LIB_FILES = $(ROOT)/lib/fuma_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(ROOT)/lib/fuma_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ROOT)/lib/fuma_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(wildcard $(ROOT)/build/gds/*.gds)
export FILL_CELLS = FILL4 FILL1

# set by the platform after this file is read
override export PLACE_SITE = FumaSite
override export TIEHI_CELL_AND_PORT = TIE HI
override export TIELO_CELL_AND_PORT = TIE LO
override export MIN_BUF_CELL_AND_PORTS = BUF_X2 A X
override export ABC_DRIVER_CELL = BUF_X2
override export DONT_USE_CELLS =
override export LATCH_MAP_FILE = $(BLOCK)/cells_latch.v
override export CLKGATE_MAP_FILE = $(BLOCK)/cells_clkgate.v

# floorplan and power
export PDN_TCL = $(BLOCK)/pdn.tcl
export MAKE_TRACKS = $(BLOCK)/make_tracks.tcl
export CORE_UTILIZATION = 35
export CORE_MARGIN = 20.16

# flow switches, shared with block/kit/switched.mk
include $(BLOCK)/switches.mk
export TMPDIR = /tmp
