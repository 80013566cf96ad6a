# Netlists for the discovery tests

The `.spice` files below are small cells written for the tests of the netlist reader and the arc discoverer. Each holds one subcircuit written in the form of the kit's netlists, with the devices sg13_lv_nmos and sg13_lv_pmos, ports ending in VDD and VSS, pMOS bulks on VDD and nMOS bulks on VSS. You find the copies of the five kit cells in tests/fixtures/sg13g2_cells.spice.

Each good cell was run once in a throw-away ngspice deck at tt (mos_tt of cornerMOSlv.lib, 25 °C, VDD = 1.2 V, 5 fF on the output, edges of 100 ps). The decks are not part of the repository, and no test reads their results. The role and arc confirmations of dff_reset_buffered, dff_reset_in_data, dff_clear_dominant, latch_high and clock_gate_symmetric are run in ngspice by tests/test_confirm.py::test_sequential_cases_pass_every_confirmation on every test run. The edge sweep of latch_clear and dff_reset_buffered is run by tests/test_sweep.py, at switch level for both and in ngspice for latch_clear. In the table, high means within 1 mV of VDD and low means within 1 mV of ground, unless a figure is given.

| file | subcircuit | what it is | what the transient showed |
| --- | --- | --- | --- |
| dff_reset_buffered.spice | dff_reset_buffered (Q CLK D RESET_B VDD VSS) | Rising-edge master-slave flip-flop. RESET_B reaches both loops only through two inverters (rb_n, then rb). D enters the master through an inverter. | Q took D at each of five rising edges and held through D changes while CLK was high and while CLK was low. With RESET_B low, Q stayed below 2.1 mV while CLK was high, low and rising. Q stayed low after release with CLK low and with CLK high, until the next rising edge loaded D = 1. The supply drew 8 nA with RESET_B low, D high and CLK low. |
| dff_reset_in_data.spice | dff_reset_in_data (Q CLK D RESET_B VDD VSS) | Rising-edge flip-flop of the topology of sg13g2_dfrbpq_1. RESET_B clears both loops and gates D through NAND(D, RESET_B). | The same stimulus gave the same sequence of Q. With RESET_B low, Q stayed below 0.8 mV whatever CLK did, and the supply drew 14 nA with D high and CLK low. |
| dff_clear_dominant.spice | dff_clear_dominant (Q Q_N CLK D RESET_B SET_B VDD VSS) | Rising-edge flip-flop of the topology of dff_reset_in_data with an active-low clear (RESET_B) and an active-low preset (SET_B), in which the clear dominates. The data gate, the clocked master feedback and the slave gate are OAI21 gates of RESET_B, set_n (SET_B inverted) and the data or loop node. Q_N is the first of the two output inverters. | With both pins high, Q took D at each rising edge and held through D changes while CLK was high and while CLK was low. With RESET_B low, Q fell 0.25 ns after RESET_B and stayed below 0.5 mV while CLK was low, high and rising. It stayed low after release with CLK low, until the next rising edge loaded D = 1. With SET_B low, Q rose 0.42 ns after SET_B and stayed above 1.1995 V whatever CLK and D did. With both pins low, Q stayed below 0.5 mV and Q_N above 1.195 V while CLK was low, high and rising, and Q rose when RESET_B was released first. The supply drew 6 nA to 59 nA in the transient 0.6 ns to 0.9 ns after the last input change with either pin or both low, and 0.4 nA at a DC operating point in a second throw-away deck, which is not part of the repository either. |
| latch_clear.spice | latch_clear (Q D GATE RESET_B VDD VSS) | Written for tests/test_sweep.py. Latch transparent while GATE is high, of the topology of sg13g2_dlhrq_1: the loop of latch_high with store_n the NAND of store and RESET_B, so an active-low RESET_B clears Q while the data path into store stays open. | In the decks of `ifsense discover --sweep` (edges of 50 ps, 5 fF on Q), Q followed D while GATE was high (207 ps after D rose, 179 ps after it fell) and fell 83 ps after RESET_B fell. With GATE and D high, Q rose 100 ps after RESET_B was released. With GATE low, Q moved 1.3 mV at most when RESET_B was released. |
| latch_high.spice | latch_high (Q D GATE VDD VSS) | Latch transparent while GATE is high, with one loop of two clocked inverters on the storage node and no reset. | With GATE high, Q followed D through three changes, and took D = 0 when GATE rose again. With GATE low, Q held 1 through three changes of D (lowest 1.19996 V) and held 0 through a rise of D (highest 0.05 mV). |
| clock_gate_symmetric.spice | clock_gate_symmetric (GCLK CLK EN_A EN_B VDD VSS) | Integrated clock gate of the topology of sg13g2_slgcp_1. EN_A and EN_B enter one NOR. | GCLK followed CLK high in the cycles where EN_A alone, EN_B alone or both were high before CLK rose, and stayed high when the enable fell while CLK was high. With both enables low before the rising edge, GCLK stayed below 1 mV for the whole cycle, including two where EN_A or EN_B pulsed high while CLK was high. |
| capacitance_network.spice | capacitance_network (A B VDD VSS) | Written for tests/test_capacitance.py. Two capacitors to ground (2 fF on A, 1 fF on B) with resistors from A to ground, from A to B and from B to VDD, so that the charge of each edge of A or B follows by hand from the levels alone and a rise draws more or less than a fall. | Not simulated apart from the test, which runs the project's capacitance deck on it and compares each pin and edge with the hand figure within 1%. |
| no_loop.spice | no_loop (Y A B C VDD VSS) | Combinational Y = (A AND B) OR C as an AOI21 and an inverter, with no storage loop. | Y matched (A AND B) OR C for all eight input vectors. |
| garbled_device.spice | garbled_device (Y A VDD VSS) | Inverter whose nMOS line has three nets and no model. | Not simulated. The reader must reject it. |
| unknown_model.spice | unknown_model (Y A VDD VSS) | Inverter whose nMOS is of model sg13_lv_nfet, which the kit does not have. | Not simulated. The reader must reject it. |

## Liberty files

liberty_header.txt is the header of a one-cell library (units, thresholds, operating conditions and one delay template) with the time unit left as %s and the library group left open, which tests/test_timing.py and tests/test_unseen.py complete with their own cells.

The `.lib` files hold arc identities (groups, functions, pins and timing groups), and only constraint_tables.lib holds table values. They are read by the tests of the Liberty reader and of the comparison with a shipped arc list.

| file | library | what it holds |
| --- | --- | --- |
| identities.lib | ifsense_identities | A flip-flop with clear, preset and clear_preset_var1/var2 (one quoted, one bare), a latch, and a clock gate in the kit's statetable form with an internal pin and a state_function. One timing group names two related pins and some lack timing_type or timing_sense, to cover the Liberty defaults. |
| constraint_tables.lib | ifsense_constraint_tables | Setup and hold groups of made-up values for the constraint table reader. D has a setup group on the template grid, a setup group when "!SE & SI" with its own 3 by 2 index and no fall_constraint, and two identical hold groups. SE and SI hold the broken tables: garbled values, a nan, an extra row, an extra column, no values and an unknown template. |
| dff_reset_in_data.lib | dff_reset_in_data_arcs | The arc list of dff_reset_in_data with two planted differences: the clear arc of Q from RESET_B is negative_unate where the cell is positive_unate, and the hold_rising arc of D is missing. `ifsense discover --compare` must print both and exit non-zero. |

## Designs

mapping.v is the small Verilog design of the Yosys mapping check in ifsense/checks/mapping.py, which reads it unless you name another design with `--design` and `--top`. The last column gives what Yosys 0.69 made of the design with the five cells in the form that `ifsense discover` writes to build/arcs, as tests/test_mapping.py runs it.

| file | top | what it holds | what Yosys made of it |
| --- | --- | --- | --- |
| mapping.v | mapping | Two flip-flops with an asynchronous active-low reset (q), a flip-flop with an asynchronous active-low reset and set (qs), a latch open while gate is high with an asynchronous active-low reset (ql), and a 4-bit register bank loaded while en is high (r). | clockgate placed one sg13g2_slgcp_1 in front of the four registers of r. dfflibmap mapped q and r to sg13g2_dfrbpq_1 (RESET_B tied high for r) and ql to sg13g2_dlhrq_1. dfflibmap takes no flip-flop whose next_state is a scan multiplexer, so sg13g2_sdfbbp_1 served nothing and qs was built from two sg13g2_dfrbpq_1, one sg13g2_dlhrq_1 and a multiplexer. dfflibmap prefers the cell with fewer pins, so sg13g2_dfrbp_2 served nothing either. Yosys warns of the inferred latch and of the complex asynchronous reset of qs. |

## Timed paths

These files are read by the timed-path check in ifsense/checks/paths.py and by tests/test_paths.py. The check writes the SPEF of timed_paths.v to build/checks, with R and C per wire taken from the test values in ifsense/checks/spef.py.

| file | top or library | what it holds |
| --- | --- | --- |
| timed_paths.v | timed_paths | The five kit cells with their paths: sg13g2_dfrbpq_1 CLK to Q into D of sg13g2_dfrbp_2, D to Q of sg13g2_dlhrq_1 with GATE held high by a port, clear from the clear_b port to Q of sg13g2_dfrbp_2, and sg13g2_slgcp_1 CLK to GCLK clocking sg13g2_sdfbbp_1 with the enable held high. The paths are listed in PATHS of ifsense/checks/paths.py. |
| sdf_buffer.v | sdf_buffer | One instance of sdf_buffer_cell between the ports a and y. |
| sdf_buffer.lib | ifsense_sdf_buffer | The buffer sdf_buffer_cell with 3 by 3 delay and transition tables of made-up values, in which every cell_rise value is 37% to 47% above the cell_fall value beside it. The SDF test compares the IOPATH that OpenSTA writes with these tables at 0.15 ns and 0.02 pF. |

## Corners and SDF conditions

Written by the project for tests/test_corners.py (the three corners read together in OpenSTA) and for the COND count of tests/test_paths.py. The values are made up.

| file | top or library | what it holds |
| --- | --- | --- |
| corner_dff_tt.lib | ifsense_corner_dff_tt | A flip-flop with a CLK-to-Q arc and setup and hold of D at the tt conditions. |
| corner_dff_ss.lib | ifsense_corner_dff_ss | The same flip-flop with the same timing groups at the ss conditions. |
| corner_dff_ss_no_hold.lib | ifsense_corner_dff_ss_no_hold | The ss flip-flop without its hold group, which the corners check must fail with Warning 1111. |
| corner_dff.v | corner_dff | One instance of the flip-flop between ports. |
| sdf_cond.lib | ifsense_sdf_cond | A flip-flop whose clear arcs are split by when CLK and !CLK, with setup and hold of D when !SE and a setup of SE when D and SI differ, each timing group with its sdf_cond. |
| sdf_cond.v | sdf_cond | One instance of sdf_cond_flop between ports. |

## Unseen points

unseen_points.toml is read by the unseen-point check in ifsense/checks/unseen.py and by tests/test_unseen.py. It is written by unseen_points.py from build/arcs and the CONSTRAINT_4x4 grid of the kit's Liberty at each corner, so you run the script again instead of editing the list. Every point lies off the midpoints, quarters and eighths of every grid interval, which are the lines that the refinement of the written tables adds.

| file | what it holds |
| --- | --- |
| unseen_points.toml | The 20 setup and hold arc classes of the three flip-flops (cell, constrained pin, timing type, when and edge), each with two slew pairs (ns) at every corner: one between 0.8 and 0.95 of the last interval of both axes, and one between 0.3 and 0.7 of the first interval of both axes, where setup and hold bend most. |

## Reset of dff_reset_buffered

The master of dff_reset_buffered is cleared by its clocked NAND feedback, and the rb pull-up of that NAND sits behind the clock device. While CLK is low, the master transmission gate drives the same node from D, and D is not gated by the reset, so an unclocked pull-up would fight the gate whenever D is high. In a copy of the cell with that pull-up moved to VDD, the supply drew 87 µA with RESET_B low, D high and CLK low, against 8 nA in this cell. The slave is cleared at every phase by its static NAND with rb, and Q is driven from that NAND, so Q stays low while RESET_B is low whatever CLK does. The master holds 0 by the time CLK has risen, so Q stays low when RESET_B is released with CLK high.

## Judge probe

judge_probe.sp is a deck template that runs the search deck's judge macro (constraint_judge.sp, copied beside it by the test) on PWL waveforms that tests/test_judges.py chooses for the output, the constrained pin and a stored node inside a small subcircuit, so that each criterion of the latch and the clock gate is decided by ngspice on waveforms whose outcome is known.
