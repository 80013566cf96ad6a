* Integrated clock gate with two symmetric enables into one NOR
.subckt clock_gate_symmetric GCLK CLK EN_A EN_B VDD VSS

* invert and restore the clock
XN0 ck_n CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 ck_n CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN1 ck ck_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 ck ck_n VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* combine the enables
XN2 en_nor EN_A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN3 en_nor EN_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP2 net1 EN_A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP3 en_nor EN_B net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* latch transmission gate, open while CLK is low
XN4 en_nor ck_n held_n VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP4 en_nor ck held_n VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* latch feedback, an inverter clocked on CLK high
XN5 held_n ck net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN6 net2 held VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP5 held_n ck_n net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP6 net3 held VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* latch inverter
XN7 held held_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP7 held held_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1

* gate the clock with the held enable
XN8 gclk_n held net4 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN9 net4 CLK VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP8 gclk_n held VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP9 gclk_n CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* drive the gated clock
XN10 GCLK gclk_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP10 GCLK gclk_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
