# Arrivals of the timed paths in OpenSTA

source [file join [file dirname [info script]] read_design.tcl]
ifsense_require {liberty verilog top spef sdf clock period slew load held paths}

# Read the design
ifsense_read_design

# Constrain the ports
ifsense_constrain_ports

# Time the clear arcs, which OpenSTA leaves out by default
set sta_preset_clear_arcs_enabled 1

proc ifsense_object {name} {
  set found [get_pins -quiet $name]
  if {[llength $found] == 0} {
    set found [get_ports -quiet $name]
  }
  return $found
}

# Report the data paths
# Each edge prints one line, arrival NAME EDGE VALUE, in ns from the start port's 50% crossing.
foreach row $ifsense(paths) {
  lassign $row name kind from to start_edge end_edge
  set from_object [ifsense_object $from]
  set to_object [ifsense_object $to]
  if {[llength $from_object] == 0 || [llength $to_object] == 0} {
    puts "Error: path $name names no pin or port $from or $to"
    continue
  }
  if {$kind ne "data"} {
    continue
  }
  set ends [find_timing_paths -unconstrained -${start_edge}_from $from_object -${end_edge}_to $to_object]
  if {[llength $ends] == 0} {
    puts "no_path $name $end_edge"
    continue
  }
  set point [lindex [get_property [lindex $ends 0] points] end]
  puts [format "arrival %s %s %.6f" $name $end_edge [get_property $point arrival]]
}

# Report the clock pins from the propagated clock
# OpenSTA 3.1.0 crashes on a pin arrival property read before the timing is updated, so it is updated first.
# The fall is measured from the falling clock edge at half the period.
sta::find_timing -full_update
foreach row $ifsense(paths) {
  lassign $row name kind from to start_edge end_edge
  if {$kind ne "clock"} {
    continue
  }
  set edge_time [expr {$start_edge eq "fall" ? $ifsense(period) / 2.0 : 0.0}]
  set arrival [get_property [ifsense_object $to] arrival_max_$end_edge]
  if {$arrival eq ""} {
    puts "no_path $name $end_edge"
    continue
  }
  puts [format "arrival %s %s %.6f" $name $end_edge [expr {$arrival - $edge_time}]]
}

# Write the SDF
write_sdf -digits 6 -no_timestamp $ifsense(sdf)
puts "wrote $ifsense(sdf)"
