# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# RAILS AND SIDE STRAPS
# A vdd and vss pair of met2 straps at each side of the strip ties the met1 rails together. Nothing
# of the grid goes above met2.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met2}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met2} -width {1.2} -spacing {0.8} -pitch {50.0} -offset {1.0}
add_pdn_connect -grid {grid} -layers {met1 met2}
