# Matched placement of the edge path, fixed before global placement so that
# every tap branch and both pulse edges see nearly the same wiring. The tap
# muxes stand in one column, the p side below the n side, with the 2-input
# muxes, the pulse flops and the output gate beside them.

# instance, row above the base row, offset from the core's left edge in um
set edge_placement {
  {start_mux_p 0 1.0}
  {end_mux_p   1 1.0}
  {end_mux_n   2 1.0}
  {start_mux_n 3 1.0}
  {start_mux   1 11.6}
  {end_mux     2 11.6}
  {start_flop  1 16.6}
  {end_flop    2 16.6}
  {pwm_and     2 26.8}
  {pwm_buffer  2 31.4}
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
