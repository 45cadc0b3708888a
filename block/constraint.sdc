# ----------------------------------------------------------------------------
# constraint.sdc   constraints of the routed block
# ----------------------------------------------------------------------------

# The block carries no clock. Signoff judges it by DRC and LVS alone, and
# the flow neither repairs nor times it.
set_load 0.010 [all_outputs]
