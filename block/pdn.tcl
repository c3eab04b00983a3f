# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# followpins on the rails, tied by vertical Metal4 straps; the kit's TopMetal straps need 75.6 um of core
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -pitch {19.2} -offset {4.8}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
