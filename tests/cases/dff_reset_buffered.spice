* Rising-edge flip-flop whose active-low reset reaches both loops through a buffer
.subckt dff_reset_buffered Q CLK D RESET_B VDD VSS

* invert and restore the clock
XN0 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1

* buffer the reset
XN2 rb_n RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP2 rb_n RESET_B VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XN3 rb rb_n VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP3 rb rb_n VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* invert the data
XN4 d_n D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP4 d_n D VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1

* master transmission gate, open while CLK is low
XN5 d_n clkneg master VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP5 d_n clkpos master VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master feedback, a NAND of master_q and rb clocked on CLK high
* The rb pull-up sits behind the clock device, because the master transmission
* gate drives this node from D while CLK is low and the two would fight.
XN6 master clkpos net1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN7 net1 master_q net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN8 net2 rb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP6 master clkneg net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP7 net3 master_q VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP8 net3 rb VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master inverter
XN9 master_q master VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP9 master_q master VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* slave transmission gate, open while CLK is high
XN10 master_q clkpos slave VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP10 master_q clkneg slave VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* slave feedback, an inverter clocked on CLK low
XN11 slave clkneg net4 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN12 net4 slave_n VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP11 slave clkpos net5 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP12 net5 slave_n VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* slave NAND with rb
XN13 slave_n slave net6 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN14 net6 rb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP13 slave_n slave VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XP14 slave_n rb VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1

* drive the output
XN15 Q slave_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP15 Q slave_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
