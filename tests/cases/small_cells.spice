* Small cells for the netlist reader tests

* inverter whose pMOS line continues
.subckt small_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.48u
+ l=130.00n ng=2 m=1
.ends

* inverter with a load of a model the kit does not have
.subckt small_load Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XR0 Y VSS rload r=1meg
.ends
