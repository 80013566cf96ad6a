* Rising-edge flip-flop whose active-low reset clears both loops and gates the data
.subckt dff_reset_in_data Q CLK D RESET_B VDD VSS

* invert and restore the clock
XN0 ck_n CLK VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 ck_n CLK VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN1 ck ck_n VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 ck ck_n VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* gate the data with the reset
XN2 d_nand D net1 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN3 net1 RESET_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP2 d_nand D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP3 d_nand RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master transmission gate, open while CLK is low
XN4 d_nand ck_n m_in VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP4 d_nand ck m_in VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master feedback, a NAND of m_out and RESET_B clocked on CLK high
XN5 m_in ck net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN6 net2 m_out net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN7 net3 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP5 m_in ck_n net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP6 net4 m_out VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP7 m_in RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master inverter
XN8 m_out m_in VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP8 m_out m_in VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* slave transmission gate, open while CLK is high
XN9 m_out ck s_in VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP9 m_out ck_n s_in VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* slave feedback, an inverter clocked on CLK low
XN10 s_in ck_n net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN11 net5 s_out VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP10 s_in ck net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP11 net6 s_out VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* slave NAND with RESET_B
XN12 s_out s_in net7 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN13 net7 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP12 s_out s_in VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP13 s_out RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* drive the output through two inverters
XN14 q_n s_in VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP14 q_n s_in VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN15 Q q_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP15 Q q_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
