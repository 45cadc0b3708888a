# ----------------------------------------------------------------------------
# pdn.tcl   supply grid of the routed block
# ----------------------------------------------------------------------------

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ----------------------------------------------------------------------------
# Rails and straps
# ----------------------------------------------------------------------------

# Flipped MCML rows share every VSS rail, which then carries 6 uA of tail
# current per um. VSS straps therefore lie 50.4 um apart, with the outer
# ones 25.2 um from the rail ends, so that no rail point lies more than
# 25.2 um from a strap (yomdel architecture, section 9.3). Each VDD strap
# runs beside its VSS strap. The core is too low for the stock ring, so the
# straps are the supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -spacing {2.00} \
  -pitch {50.40} -offset {25.20} -starts_with GROUND

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
