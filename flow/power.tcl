# Logic power at the typical library, routed with parasitics. The taps toggle at
# 417 MHz without a break, more than a running ring gives at any code, and CLKIN
# at 10 MHz, as their clocks set. CODE, START_FORCE and START_SEL change half
# their bits once a CLKIN period, and RESETB stays high.

foreach name {RESULTS_DIR FLOW_DIR TYP_LIB_FILES POWER_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}

foreach library $::env(TYP_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_power_activity -input_ports [get_ports {CODE[*] START_FORCE START_SEL[*]}] -activity 0.5 -clock [get_clocks clkin]
set_power_activity -input_ports [get_ports RESETB] -activity 0
report_power -digits 6 > $::env(POWER_REPORT)
puts "power report written to $::env(POWER_REPORT)"
