* Combinational Y = (A AND B) OR C as an AOI21 and an inverter, no storage
.subckt no_loop Y A B C VDD VSS

* AOI21 of A, B and C
XN0 aoi A net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN2 aoi C VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net2 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP1 net2 B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 aoi C net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* invert to the positive function
XN3 Y aoi VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP3 Y aoi VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
