# SDF read-back in OpenSTA

source [file join [file dirname [info script]] read_design.tcl]
ifsense_require {liberty verilog top spef sdf}

# Read the design
ifsense_read_design
read_sdf $ifsense(sdf)

# Report what the SDF annotated
report_annotated_delay -cell -net -report_unannotated
