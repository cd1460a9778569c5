export DESIGN_NAME = swante_demo
export PLATFORM = ihp-sg13g2

export SWANTE_HOME = ../..
include $(dir $(lastword $(MAKEFILE_LIST)))/../../flow/orfs/swante.mk
