# the kit's cells with the flow switches of the Fuma block
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk
include $(ROOT)/block/switches.mk
