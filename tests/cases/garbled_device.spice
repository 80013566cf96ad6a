* Inverter whose nMOS line has three nets and no model
.subckt garbled_device Y A VDD VSS
XN0 Y A VSS w=420.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
.ends
