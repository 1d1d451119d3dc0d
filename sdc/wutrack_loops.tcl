# Wutrack handshake loop cuts

# Cells of one library cell, or an error
proc wutrack_instances {cell} {
  set found [get_cells -hierarchical -filter "ref_name == $cell" *]
  if {[llength $found] == 0} {
    error "wutrack: no instance of $cell in [current_design]"
  }
  return $found
}

# Cut every wu_wchb_buf at its receiver's acknowledge to the rails
proc wutrack_cut_wchb {} {
  set found [wutrack_instances wu_wchb_buf]
  foreach rail {R0 R1} {
    set_disable_timing -from RACK_B -to $rail $found
  }
  puts "wutrack: cut RACK_B to R0 and R1 in [llength $found] wu_wchb_buf"
}

# Cut the named C-elements at one input
proc wutrack_cut_c {cells pin} {
  if {[llength $cells] == 0} {
    error "wutrack: no C-element to cut at $pin"
  }
  foreach cell [get_cells $cells] {
    set master [get_property $cell ref_name]
    if {![regexp {^wu_a?c[0-9]+_[0-9]+$} $master]} {
      error "wutrack: [get_full_name $cell] is $master, not a Wutrack C-element"
    }
    if {[llength [get_pins -quiet [get_full_name $cell]/$pin]] == 0 || $pin == "Y"} {
      error "wutrack: $master has no input $pin"
    }
    set_disable_timing -from $pin -to Y $cell
  }
  puts "wutrack: cut $pin to Y in [llength [get_cells $cells]] C-elements"
}

# List the arcs that OpenSTA's own loop search cut and no wutrack_cut did
proc wutrack_report_untimed {} {
  set untimed {}
  foreach edge [sta::disabled_edges_sorted] {
    if {![$edge is_disabled_loop] || [$edge is_disabled_constraint] || [$edge role] == "wire"} {
      continue
    }
    set from [[$edge from] pin]
    set to [[$edge to] pin]
    set arc "[get_full_name [$from instance]] [get_name [$from port]] [get_name [$to port]]"
    puts "wutrack: untimed $arc, cut by OpenSTA to break a loop"
    lappend untimed $arc
  }
  puts "wutrack: [llength $untimed] arcs untimed beside the cuts"
  return $untimed
}
