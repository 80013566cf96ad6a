# Design reading shared by the OpenSTA scripts

# Stop where a setting that ifsense/checks/paths.py writes into the array ifsense is missing
proc ifsense_require {keys} {
  global ifsense
  foreach key $keys {
    if {![info exists ifsense($key)]} {
      puts "Error: ifsense($key) is not set"
      exit 1
    }
  }
}

# Read the Liberty, the netlist and the parasitics
proc ifsense_read_design {} {
  global ifsense
  foreach file $ifsense(liberty) {
    read_liberty $file
  }
  read_verilog $ifsense(verilog)
  link_design $ifsense(top)
  if {$ifsense(spef) ne ""} {
    read_spef $ifsense(spef)
  }
}
