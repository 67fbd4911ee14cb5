# figures go one a line: corner, quantity, object, clock, value in ns

foreach name {RESULTS_DIR REPORTS_DIR FLOW_DIR SLOW_LIB_FILES FAST_LIB_FILES TYP_LIB_FILES FIGURES} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
source $::env(FLOW_DIR)/first_edge.tcl
set first_edge(slow) $first_edge_slow_ns
set first_edge(fast) $first_edge_fast_ns

define_corners slow fast typical
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
foreach library $::env(TYP_LIB_FILES) {
  read_liberty -corner typical $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set sta_recovery_removal_checks_enabled 1

set figures [open $::env(FIGURES) w]
proc figure { corner quantity object clock value } {
  puts $::figures [format "%s %s %s %s %.5f" $corner $quantity $object $clock $value]
}

# arrivals of one pin against each clock edge, as {rise_min rise_max fall_min fall_max}
proc arrivals { corner pin } {
  sta::redirect_string_begin
  report_arrival -scene $corner -digits 5 $pin
  set text [sta::redirect_string_end]
  set found [dict create]
  foreach line [split $text "\n"] {
    if { [regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)} $line -> clock edge rmin rmax fmin fmax] } {
      dict set found "$clock$edge" [list $rmin $rmax $fmin $fmax]
    }
  }
  return $found
}

proc arrival { corner pin key index } {
  set found [arrivals $corner $pin]
  if { ![dict exists $found $key] } {
    error "no arrival at [get_full_name $pin] from $key at $corner"
  }
  set value [lindex [dict get $found $key] $index]
  if { ![string is double -strict $value] } {
    error "no arrival at [get_full_name $pin] from $key at $corner"
  }
  return $value
}

proc ns { seconds } {
  return [expr { $seconds * 1e9 }]
}

# slack of every check, derated
foreach corner {slow fast} {
  figure $corner setup_slack - - [ns [sta::worst_slack_scene $corner max]]
  figure $corner hold_slack - - [ns [sta::worst_slack_scene $corner min]]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/dalpwm_limits.rpt
report_checks -path_delay max -group_path_count 5 -sort_by_slack -scenes slow -format full_clock_expanded \
  > $::env(REPORTS_DIR)/dalpwm_setup_slow.rpt
report_checks -path_delay min -group_path_count 5 -sort_by_slack -scenes fast -format full_clock_expanded \
  > $::env(REPORTS_DIR)/dalpwm_hold_fast.rpt

# reset removal before the first tap edge
# The control takes armed through buffers that the flow may add to, so the
# reset pins are gathered over every buffer that armed drives.
set armed_q [get_pins edges.armed_flop/Q]
set reset_pins {}
set nets [list [get_nets -of_objects $armed_q]]
while { [llength $nets] > 0 } {
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach pin [get_pins -of_objects $net] {
    set name [get_full_name $pin]
    if { [regexp {/(RESET_B|SET_B)$} $name] } {
      lappend reset_pins $pin
      continue
    }
    set cell [get_cells -of_objects $pin]
    set lib_cell [lindex [get_lib_cells -of_objects $cell] 0]
    if { [get_property $lib_cell is_buffer] && [get_property $pin direction] == "input" } {
      lappend nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
    }
  }
}
if { [llength $reset_pins] < 3 } {
  error "armed reaches only [llength $reset_pins] flop resets"
}
set tap_ports {}
set tap_clocks {}
foreach polarity {TAPP TAPN} {
  for { set tap 0 } { $tap < 4 } { incr tap } {
    lappend tap_ports [get_ports "$polarity\[$tap\]"]
    lappend tap_clocks [string tolower $polarity]$tap
  }
}

# Relate CLKIN and the taps, so that each reset pin gets a recovery check
# against every tap clock. Only the check's margin and the tap clock's latency
# are used, never its slack, because the two have no fixed phase.
unset_clock_groups -asynchronous -name taps_against_clkin

foreach corner {slow fast} {
  figure $corner first_edge - - $first_edge($corner)
  set armed_late [arrival $corner $armed_q clkin^ 1]
  set armed_early [arrival $corner $armed_q clkin^ 0]
  for { set start 0 } { $start < 3 } { incr start } {
    set hold [get_ports "HOLD\[$start\]"]
    figure $corner hold_release HOLD\[$start\] - [expr { [arrival $corner $hold clkin^ 2] - $armed_early }]
  }

  # The converter's own output stage is in the first edge figure, so the drive
  # into the routed tap net is taken off the tap side.
  foreach port $tap_ports clock $tap_clocks {
    set edge [arrival $corner $port $clock^ 0]
    set first_load {}
    foreach load [get_pins -of_objects [get_nets [get_full_name $port]]] {
      set reached [arrival $corner $load $clock^ 0]
      if { $first_load == "" || $reached < $first_load } {
        set first_load $reached
      }
    }
    set drive($clock) [expr { $first_load - $edge }]
  }

  foreach pin $reset_pins {
    set name [get_full_name $pin]
    figure $corner reset_arrival $name - [expr { [arrival $corner $pin clkin^ 1] - $armed_late }]
    set ends [find_timing_paths -through $armed_q -to $pin -path_delay max -scenes $corner \
      -group_path_count 100 -endpoint_path_count 100]
    set checked 0
    foreach end $ends {
      if { [$end check_role] != "recovery" } {
        continue
      }
      set clock [get_name [$end target_clk]]
      if { [lsearch -exact $tap_clocks $clock] < 0 } {
        continue
      }
      figure $corner recovery $name $clock [ns [$end margin]]
      figure $corner tap_latency $name $clock [expr { [ns [$end target_clk_delay]] - $drive($clock) }]
      incr checked
    }
    if { $checked == 0 } {
      error "no recovery check against a tap clock at $name at $corner"
    }
  }
}

# routed edge-path delays, nominal, from the tap's edge to PWM
# After any other search OpenSTA may find no unconstrained path until its
# arrivals are invalidated, so each search below starts afresh.
unset_timing_derate
foreach corner {slow fast} {
  for { set start 0 } { $start < 3 } { incr start } {
    set clock tapp$start
    set port [get_ports "TAPP\[$start\]"]
    sta::arrivals_invalid
    set ends [find_timing_paths -from [get_clocks $clock] -through [get_pins edges.start_flop/Q] \
      -rise_to [get_ports PWM] -unconstrained -path_delay max -scenes $corner]
    if { [llength $ends] != 1 } {
      error "no start path from $clock at $corner"
    }
    set reached [ns [[lindex $ends 0] data_arrival_time]]
    figure $corner start_path TAPP\[$start\] $clock [expr { $reached - [arrival $corner $port $clock^ 0] }]
  }
  foreach port $tap_ports clock $tap_clocks {
    sta::arrivals_invalid
    set ends [find_timing_paths -from [get_clocks $clock] -through [get_pins edges.end_flop/Q_N] \
      -fall_to [get_ports PWM] -unconstrained -path_delay max -scenes $corner]
    if { [llength $ends] != 1 } {
      error "no end path from $clock at $corner"
    }
    set reached [ns [[lindex $ends 0] data_arrival_time]]
    figure $corner end_path [get_full_name $port] $clock [expr { $reached - [arrival $corner $port $clock^ 0] }]
  }
}

# The control's answer, nominal, from a hit flop's clock pin to the rise of the
# end flop's D, which the whole-circuit benches give the cosimulated control as
# its output delay. The match rises once a period, and falls only as armed
# clears the end flop.
set hit_flops {}
foreach cell [get_cells control.*] {
  if { [regexp {counters\[(\d)\]\.hit_([pn])} [get_full_name $cell] -> tap polarity] } {
    lappend hit_flops [list $cell tap$polarity$tap]
  }
}
if { [llength $hit_flops] != 8 } {
  error "found [llength $hit_flops] hit flops in the control, not 8"
}
foreach corner {slow fast typical} {
  foreach entry $hit_flops {
    lassign $entry cell clock
    set clock_pin [get_pins -of_objects $cell -filter "direction == input && is_clock"]
    if { [llength $clock_pin] != 1 } {
      error "no single clock pin on [get_full_name $cell]"
    }
    sta::arrivals_invalid
    set ends [find_timing_paths -from $clock_pin -rise_to [get_pins edges.end_flop/D] -path_delay max -scenes $corner]
    if { [llength $ends] != 1 } {
      error "no path from [get_full_name $cell] to the end flop at $corner"
    }
    set reached [ns [[lindex $ends 0] data_arrival_time]]
    figure $corner control_answer [get_full_name $cell] $clock [expr { $reached - [arrival $corner $clock_pin $clock^ 1] }]
  }
}

close $figures
puts "timing figures written to $::env(FIGURES)"
