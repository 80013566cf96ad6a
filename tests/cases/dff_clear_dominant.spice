* Rising-edge flip-flop with clear and preset, the clear dominant
.subckt dff_clear_dominant Q Q_N CLK D RESET_B SET_B VDD VSS

* invert and restore the clock
XN0 ck_n CLK VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 ck_n CLK VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN1 ck ck_n VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 ck ck_n VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* invert the preset
XN2 set_n SET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP2 set_n SET_B VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1

* gate the data with the clear and the preset
XN3 d_gate D net1 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN4 d_gate set_n net1 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN5 net1 RESET_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP3 d_gate RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP4 d_gate D net2 VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XP5 net2 set_n VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1

* master transmission gate, open while CLK is low
XN6 d_gate ck_n m_in VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP6 d_gate ck m_in VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master feedback clocked on CLK high
XN7 m_in ck net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN8 net3 RESET_B net4 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN9 net4 m_out VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN10 net4 set_n VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP7 m_in ck_n net5 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP8 net5 m_out net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP9 net6 set_n VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP10 m_in RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* master inverter
XN11 m_out m_in VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP11 m_out m_in VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* slave transmission gate, open while CLK is high
XN12 m_out ck s_in VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP12 m_out ck_n s_in VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* slave feedback, an inverter clocked on CLK low
XN13 s_in ck_n net7 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN14 net7 s_out VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP13 s_in ck net8 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP14 net8 s_out VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* slave gate with the clear and the preset
XN15 s_out RESET_B net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN16 net9 s_in VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN17 net9 set_n VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP15 s_out RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP16 s_out s_in net10 VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XP17 net10 set_n VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1

* drive the outputs through two inverters
XN18 Q_N s_in VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP18 Q_N s_in VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN19 Q Q_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP19 Q Q_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
