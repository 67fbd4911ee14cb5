# Logic power at the typical library, routed with parasitics, at the activity of
# code 128 with a 10 MHz CLKIN. The ring runs from the release to the end edge,
# 128 steps of 0.3 ns and about 1 ns of release and edge path, and is held for
# the rest of the period. The tap clocks are therefore redefined here with the
# same average edge rate, their period stretched by the running fraction.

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

# tap clocks at the average rate of a code-128 period
set running [expr { (128 * $tap_step + 1.0) / $clkin_period }]
set average_period [expr { $ring_period / $running }]
for { set tap 0 } { $tap < 4 } { incr tap } {
  set rise [expr { $tap * $tap_step / $running }]
  set half [expr { $average_period / 2 }]
  create_clock -name tapp$tap -period $average_period \
    -waveform [list $rise [expr { $rise + $half }]] [get_ports "TAPP\[$tap\]"]
  create_clock -name tapn$tap -period $average_period \
    -waveform [list [expr { $rise + $half }] [expr { $rise + $average_period }]] [get_ports "TAPN\[$tap\]"]
}
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# inputs change half their bits once a period, RESETB stays high
set_power_activity -input_ports [get_ports {CODE[*] START_FORCE START_SEL[*]}] -activity 0.5 -clock [get_clocks clkin]
set_power_activity -input_ports [get_ports RESETB] -activity 0

# Activity propagated through the counters' feedback comes out as zero, so the
# tap-domain registers are set by hand. A counter bit and its compare bit change
# on half of their clock edges, and seen and hit at most once a period each way.
proc register_outputs {tap polarity names} {
  set found {}
  foreach pin [get_pins -hierarchical *] {
    set name [get_full_name $pin]
    foreach register $names {
      if { [string match "control.counters\\\[$tap\\\].${register}_$polarity*/Q" $name] } {
        lappend found $pin
      }
    }
  }
  if { [llength $found] == 0 } {
    error "no register of $names on tap $tap $polarity"
  }
  return $found
}
for { set tap 0 } { $tap < 4 } { incr tap } {
  foreach polarity {p n} {
    set clock [get_clocks tap$polarity$tap]
    set_power_activity -pins [register_outputs $tap $polarity {count same}] -activity 0.5 -clock $clock
    set_power_activity -pins [register_outputs $tap $polarity {seen hit}] -activity 2 -clock [get_clocks clkin]
  }
}

report_power -digits 6 > $::env(POWER_REPORT)
set report [open $::env(POWER_REPORT) a]
puts $report "running fraction [format %.4f $running]"
close $report
puts "power report written to $::env(POWER_REPORT)"
