* Latch transparent while GATE is high, with an active-low clear, written by the project for tests/test_sweep.py
.subckt latch_clear Q D GATE RESET_B VDD VSS

* invert and restore the gate
XN0 gate_n GATE VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 gate_n GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN1 gate_p gate_n VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 gate_p gate_n VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* invert the data
XN2 d_n D VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP2 d_n D VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1

* pass d_n inverted while GATE is high
XN3 store gate_p net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN4 net1 d_n VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP3 store gate_n net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 net2 d_n VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* hold store while GATE is low
XN5 store gate_n net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN6 net3 store_n VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP5 store gate_p net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP6 net4 store_n VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1

* store_n is the NAND of store and RESET_B, so RESET_B low clears Q
XN7 store_n store net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN9 net5 RESET_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP7 store_n store VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP9 store_n RESET_B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1

* drive the output
XN8 Q store_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP8 Q store_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
