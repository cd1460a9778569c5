export DESIGN_NAME = swante_demo
export PLATFORM = ihp-sg13g2

export SWANTE_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export VERILOG_FILES = $(SWANTE_HOME)/flow/orfs/swante_demo.v
export SDC_FILE = $(SWANTE_HOME)/flow/orfs/swante_demo.sdc

export PRE_DETAIL_ROUTE_TCL = $(SWANTE_HOME)/tests/cases/orfs_user_hook.tcl
include $(SWANTE_HOME)/flow/orfs/swante.mk
