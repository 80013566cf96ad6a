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
  ifsense_read_netlist
}

# Read the netlist and the parasitics, after the Liberty
proc ifsense_read_netlist {} {
  global ifsense
  read_verilog $ifsense(verilog)
  link_design $ifsense(top)
  if {$ifsense(spef) ne ""} {
    read_spef $ifsense(spef)
  }
}

# Constrain the ports
# The clock is propagated, so its port slew reaches the clock pins through the wires.
proc ifsense_constrain_ports {} {
  global ifsense
  set inputs [all_inputs]
  if {$ifsense(clock) ne ""} {
    create_clock -name clock -period $ifsense(period) [get_ports $ifsense(clock)]
    set_propagated_clock [all_clocks]
    set inputs [delete_from_list $inputs [get_ports $ifsense(clock)]]
    if {[llength $inputs] > 0} {
      set_input_delay 0 -clock clock $inputs
    }
  }
  set_input_transition $ifsense(slew) [all_inputs]
  set_load $ifsense(load) [all_outputs]
  foreach pair $ifsense(held) {
    set_case_analysis [lindex $pair 1] [get_ports [lindex $pair 0]]
  }
}
