* Inverter with an nMOS of model sg13_lv_nfet, which the kit does not have
.subckt unknown_model Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nfet w=420.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
.ends
