export DESIGN_NAME = swante_demo
export PLATFORM = ihp-sg13g2

export SWANTE_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export VERILOG_FILES = $(SWANTE_HOME)/flow/orfs/swante_demo.v
export SDC_FILE = $(SWANTE_HOME)/flow/orfs/swante_demo.sdc

# FLOORPLAN
# The least core that the platform's grid takes: its TopMetal1 and TopMetal2 straps need
# 53.6 um past the core's first site and first rail, so 113 sites by 16 rows. The margin
# holds the core ring, as the platform's CORE_MARGIN does.
export CORE_AREA = 17.76 18.90 72.00 79.38
export DIE_AREA = 0 0 89.76 98.28

# Pins on the top and bottom edges only. At the sides the core ring drops a via stack to
# every rail, and a Metal3 pin level with a rail met one there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Decap cells break M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

include $(SWANTE_HOME)/flow/orfs/swante.mk
