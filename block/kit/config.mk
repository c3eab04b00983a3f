# make compare sets DESIGN_NAME to tmr_adder or adder4 on its command line
export DESIGN_NAME = tmr_adder
export PLATFORM = ihp-sg13g2

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export VERILOG_FILES = $(ROOT)/block/tmr_adder.v
export SDC_FILE = $(ROOT)/block/tmr_adder.sdc

# floorplan and power as in the Fuma block, so that die and routing compare like for like
export CORE_UTILIZATION = 35
export CORE_MARGIN = 20.16
export PDN_TCL = $(ROOT)/block/pdn.tcl
export TMPDIR = /tmp
