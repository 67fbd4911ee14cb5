# Matched placement of the edge path, fixed before global placement so that
# every tap branch and both pulse edges see nearly the same wiring. Each row
# holds the counter buffers of two taps and the first start and end muxes of
# that pair, the p taps in the two rows below the n taps. A second-level mux
# stands one row off the last mux of its path on either side, because its
# rising output slows by about 20 ps a fF at the slow corner: the end muxes
# in rows 0 and 2 around the end path in row 1, the start muxes in rows 1 and
# 3 around the start path in row 2. The last mux, inverter, two delay cells
# and pulse flop of each path follow in its row, with the output gate after
# them.

# The tap cells stand 13.8 and 41.4 um into the core in rows 0 and 2 and
# 27.6 and 55.2 um into it in rows 1 and 3, and a cell that meets one is
# stepped past it.

# instance, row above the base row, offset from the core's left edge in um
set edge_placement {
  {counter_buffer_p0  0 0.0}
  {counter_buffer_p1  0 2.76}
  {counter_buffer_p2  1 0.0}
  {counter_buffer_p3  1 2.76}
  {counter_buffer_n0  2 0.0}
  {counter_buffer_n1  2 2.76}
  {counter_buffer_n2  3 0.0}
  {counter_buffer_n3  3 2.76}
  {start_mux_p01      0 8.74}
  {start_mux_p23      1 8.74}
  {start_mux_n01      2 8.74}
  {start_mux_n23      3 8.74}
  {end_mux_p01        0 14.26}
  {end_mux_p23        1 14.26}
  {end_mux_n01        2 14.26}
  {end_mux_n23        3 14.26}
  {end_mux_p          0 19.32}
  {start_mux_p        1 19.32}
  {end_mux_n          2 19.32}
  {start_mux_n        3 19.32}
  {end_mux            1 28.06}
  {start_mux          2 28.06}
  {end_invert         1 33.12}
  {start_invert       2 33.12}
  {end_delay          1 34.5}
  {start_delay        2 34.5}
  {end_clock_delay    1 38.18}
  {start_clock_delay  2 38.18}
  {end_flop           1 41.86}
  {start_flop         2 41.86}
  {pwm_nand           2 52.44}
  {pwm_inverter       2 56.12}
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
