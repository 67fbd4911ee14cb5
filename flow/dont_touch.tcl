# Every cell of the edge path and every net on its pins stays as written, so
# that no resizing or buffering moves a PWM or HOLD edge.
set edge_cells [get_cells edges.*]
if { [llength $edge_cells] == 0 } {
  error "no edge_path cells found under edges."
}
set_dont_touch $edge_cells
set edge_nets {}
foreach cell $edge_cells {
  foreach pin [get_pins -of_objects $cell] {
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" } {
      lappend edge_nets $net
    }
  }
}
set_dont_touch $edge_nets
puts "dont_touch on [llength $edge_cells] edge_path cells and their nets"
