# the dense block: the Fuma block settings, a seeded structural netlist kept as written, 90 % utilisation
include $(dir $(lastword $(MAKEFILE_LIST)))../config.mk

DENSE := $(BLOCK)/dense

export DESIGN_NAME = dense
export VERILOG_FILES = $(DENSE)/dense.v
export SDC_FILE = $(DENSE)/dense.sdc
# the netlist is already mapped, so synthesis copies it
export SYNTH_NETLIST_FILES = $(DENSE)/dense.v

# placed utilisation about 90 %
export CORE_UTILIZATION = 90
export PLACE_DENSITY = 0.93

# the netlist kept as written: no port buffers, and the repairs off as in the block
export DONT_BUFFER_PORTS = 1

# fixed seed, and a DRC report after every detailed-routing pass; these arguments replace the flow's own.
# DENSE_FIRST_PASS stops the router after its first pass, whose report the flow does not write otherwise
export OR_SEED = 7
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -verbose 1 -drc_report_iter_step 1 $(if $(DENSE_FIRST_PASS),-droute_end_iter 0)
