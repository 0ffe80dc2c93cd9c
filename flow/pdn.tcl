add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails only, because the macro's Metal4 stripes supply the block
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
