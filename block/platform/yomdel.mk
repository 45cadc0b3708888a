
# ----------------------------------------------------------------------------
# yomdel cells
# ----------------------------------------------------------------------------

# Appended to the platform copy. block/run.sh writes the router's abstract
# of each cell's LEF into YOMDEL_BLOCK/cells and copies its GDS and the
# Liberty beside it, so that a rebuild of the cells during the run leaves
# the block whole. Only typical and slow Liberty exist.
export ADDITIONAL_LEFS += $(YOMDEL_CELLS:%=$(YOMDEL_BLOCK)/cells/%.lef)
export ADDITIONAL_GDS  += $(YOMDEL_CELLS:%=$(YOMDEL_BLOCK)/cells/%.gds)
export TYP_LIB_FILES   += $(YOMDEL_BLOCK)/cells/yomdel_tt.lib
export SLOW_LIB_FILES  += $(YOMDEL_BLOCK)/cells/yomdel_ss.lib
