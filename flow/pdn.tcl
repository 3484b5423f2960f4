# mystram_ctrl power grid
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Follow the rows in Metal1 and strap them in Metal4, which the macro's grid reaches from above.
# The platform's TopMetal ring and 75.6 um straps need a core about 67 um wide.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -pitch {15.12} -offset {3.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
