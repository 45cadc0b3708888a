# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the routed block
# ----------------------------------------------------------------------------

# YOMDEL_ROOT and YOMDEL_BLOCK (the project and the block's build folder)
# come from block/run.sh.

export DESIGN_NAME            = yomdel_block
export PLATFORM               = ihp-sg13g2
export PLATFORM_DIR           = $(YOMDEL_BLOCK)/platform

export SYNTH_NETLIST_FILES    = $(YOMDEL_BLOCK)/yomdel_block.v
export SDC_FILE               = $(YOMDEL_ROOT)/block/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# DIE_AREA and CORE_AREA follow the cells' LEF, so python -m yomdel.block
# writes them beside the netlist.
include $(YOMDEL_BLOCK)/block.mk

export PLACE_DENSITY          = 0.90
export POST_SYNTH_TCL         = $(YOMDEL_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL     = $(YOMDEL_ROOT)/block/floorplan.tcl

# Decap cells break M1.b
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ----------------------------------------------------------------------------
# No instance changes
# ----------------------------------------------------------------------------

# The floorplan's setup repair gives way to remove_buffers, which finds no
# buffer. block/run.sh leaves out the resizer and clock tree stages.
export REMOVE_ABC_BUFFERS     = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS      = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR    = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP         = 1

export OR_SEED                = 1
