# Corners of a library read together in OpenSTA

source [file join [file dirname [info script]] read_design.tcl]
ifsense_require {corners verilog top spef clock period slew load held}
foreach corner $ifsense(corners) {
  ifsense_require [list liberty_$corner]
}

# Read each corner's Liberty
# OpenSTA compares the timing groups of a cell across corners when it links, and drops the arcs that differ.
define_corners {*}$ifsense(corners)
foreach corner $ifsense(corners) {
  foreach file $ifsense(liberty_$corner) {
    read_liberty -corner $corner $file
  }
}

# Read the design and constrain its ports
ifsense_read_netlist
ifsense_constrain_ports
set sta_preset_clear_arcs_enabled 1

# Report the worst min and max path of each corner
foreach corner $ifsense(corners) {
  report_checks -corner $corner -path_delay min_max -digits 4
  puts "checked corner $corner"
}
