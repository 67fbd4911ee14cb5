# Matched placement of the edge path, fixed before global placement so that
# every tap branch and both pulse edges see nearly the same wiring. The tap
# muxes stand in one column, the p side below the n side, with the 2-input
# muxes, their delay cells, the pulse flops and the output gate beside them.
# The counter buffers stand two to a row at the core's edge, each next to the
# pin of its tap, so that every tap net carries nearly the same wire.

# The tap cells stand 13.8 um into the core in rows 0 and 2 and 27.6 um into
# it in rows 1 and 3, so the start and end paths skip both places alike.

# instance, row above the base row, offset from the core's left edge in um
set edge_placement {
  {counter_buffer_p0 0 0.0}
  {counter_buffer_p1 0 2.76}
  {counter_buffer_p2 1 0.0}
  {counter_buffer_p3 1 2.76}
  {counter_buffer_n0 2 0.0}
  {counter_buffer_n1 2 2.76}
  {counter_buffer_n2 3 0.0}
  {counter_buffer_n3 3 2.76}
  {start_mux_p       0 5.52}
  {end_mux_p         1 5.52}
  {end_mux_n         2 5.52}
  {start_mux_n       3 5.52}
  {start_mux         1 14.26}
  {end_mux           2 14.26}
  {start_delay       1 18.4}
  {end_delay         2 18.4}
  {start_flop        1 28.06}
  {end_flop          2 28.06}
  {pwm_nand          2 41.86}
  {pwm_inverter      2 45.54}
}

set block [ord::get_db_block]
set rows [lsort -integer -index 0 [lmap row [$block getRows] {
  list [lindex [$row getOrigin] 1] $row
}]]
set base [expr { [llength $rows] / 2 - 2 }]
set core_left [[$block getCoreArea] xMin]
set micron [$block getDbUnitsPerMicron]

proc overlapping { block left right bottom top } {
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } {
      continue
    }
    set box [$inst getBBox]
    if { [$box xMin] < $right && [$box xMax] > $left && [$box yMin] < $top && [$box yMax] > $bottom } {
      return [$box xMax]
    }
  }
  return ""
}

foreach entry $edge_placement {
  lassign $entry name row_offset offset
  set inst [$block findInst edges.$name]
  if { $inst == "NULL" } {
    error "no instance edges.$name to place"
  }
  set row [lindex $rows [expr { $base + $row_offset }] 1]
  lassign [$row getOrigin] row_x row_y
  set site [[$row getSite] getWidth]
  set width [[$inst getMaster] getWidth]
  set height [[$inst getMaster] getHeight]
  set x [expr { $row_x + int(ceil(($core_left + $offset * $micron - $row_x) / double($site))) * $site }]

  # step past tap cells and cells already placed
  while { [set blocked [overlapping $block $x [expr { $x + $width }] $row_y [expr { $row_y + $height }]]] != "" } {
    set x [expr { $row_x + int(ceil(($blocked - $row_x) / double($site))) * $site }]
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
}
puts "placed [llength $edge_placement] edge_path cells from row $base"
