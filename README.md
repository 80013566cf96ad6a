# ifsense

ifsense characterises the sequential cells of the IHP SG13G2 standard-cell library (sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhrq_1, sg13g2_sdfbbp_1 and sg13g2_slgcp_1) from their transistors. It extracts the kit's low-voltage PSP devices by the method of the MOSFET DC Models handout, reads each cell's netlist to find its storage loops, pins and timing arcs, measures setup and hold by bisection under a pass-fail and a clock-to-Q pushout criterion, writes Liberty that OpenSTA and Yosys read, and ranks the devices of each cell by how far a threshold shift moves its constraints. Every number it writes comes from its own ngspice runs of the kit's models. No table is copied from a shipped library, and no failed run is given a default.

Today the first stage is built: the extraction of Vth, Vth at VDD, DIBL, S, Ion and Ioff for every device size of the five cells at the corners tt, ss and ff, and the fit of the handout's piecewise drain-current model to each size, with its error histograms, the sub-threshold slope proof and the playback of the fitted model in ngspice. The discovery of each cell's stages, storage loops, pin roles, state group, functions and timing arcs from its transistors is built too, with a confirmation run in ngspice for every role and every arc, and a comparison with the arc list of the kit's shipped Liberty. The later stages (delay and constraint tables, Liberty with values, drift) are listed in signoff/pending until they land.

## Set-up and use

You need Python 3.11 or newer, ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and the machine's `signoff` command. Two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make run` | makes the venv in .venv, installs ifsense, extracts the devices at the three corners, discovers the five cells and compares their arcs with the kit's |
| `make test` | makes the venv, runs the unit tests, the extraction, the discovery with its comparison and `signoff run signoff/ifsense.toml` (what CI runs) |

`make run` writes build/devices/CORNER.json (figures), build/devices/CORNER.fit.json (fitted parameters, proofs and fit error), the sweeps in build/devices/sweeps/, the histograms in build/devices/histograms/, and the committed report reports/devices.md.

## The command

| command | what it does |
| --- | --- |
| `ifsense devices [--corner tt] [--jobs N] [--cells CELL ...]` | sweeps every device size of the cells, extracts its figures, fits the piecewise model and plays it back |
| `ifsense discover [CELL ...] [--netlist FILE] [--jobs N] [--compare [--corner C] [--liberty FILE]]` | finds stages, storage loops, pin roles, functions and arcs of each cell, confirms them in ngspice, and with --compare prints them beside the arcs of the kit's Liberty of the corner (or of FILE) |
| `ifsense pending [--check]` | prints signoff/pending; with --check it fails on a garbled row or a parked accuracy gate |

A cell name that is missing from the kit is replaced by its nearest sibling (same family, nearest drive), and the substitution is printed and written into the report. A name of another kit fails.

Every simulation is a deck rendered from a Jinja2 template in ifsense/spice/templates. The deck's first lines name the ngspice version and the hash of the model files, and results are cached by the deck text in build/cache, so a kit change misses the cache. Each worker runs one deck at a time in its own folder under build/runs, with the kit's .spiceinit copied beside the deck and one thread. The runner raises on a missing, repeated or non-finite figure, on any ngspice error or non-convergence, and on a failed measure that the deck has not declared as one that may fail.

## Device figures

The figures follow the MOSFET DC Models handout, sections "MOS Threshold Voltage, Vth Extraction", "Drain Induced Barrier Lowering (DIBL)", "Sub-threshold Slope (S)" and "Ion and Ioff". Voltages and currents are magnitudes for both polarities.

| figure | definition |
| --- | --- |
| Vth | Vgs at the maximum slope of Ids-Vgs at Vds = 50 mV, extrapolated to Ids = 0, minus Vds/2 |
| Vth at VDD | Vgs at which Ids at Vds = VDD equals the current of the 50 mV curve at Vth |
| DIBL | Vth minus Vth at VDD, in mV and in mV per volt of Vds |
| S | Vgs span from the current at Vth down to one hundredth of it, at Vds = 50 mV, over two decades |
| Ion | Ids at Vgs = Vds = VDD |
| Ioff | Ids at Vgs = 0, Vds = VDD |

The gate sweeps run from 0 to VDD in 1 mV steps. The Ids-Vds family is swept at six gate levels from Vth to VDD, with the drain from 2 mV to VDD in 2 mV steps.

## Piecewise model

The handout's piecewise model (sections "Sub-threshold Region Model" and "IDS Model in Strong Inversion") is fitted with lmfit for both polarities through magnitudes. Vth and DIBL come from the extraction, so the threshold falls linearly with Vds, the gain factor comes from the greatest slope of the 50 mV sweep, and vsat = mu_eff Ec / 2.

| region | condition | current |
| --- | --- | --- |
| sub-threshold | Vgs < Vth(Vds) | Ith exp((Vgs - Vth(Vds) - Voff) / (n kT/q)) (1 - exp(-Vds q/kT)) / (1 - exp(-50 mV q/kT)) |
| linear | Vds < Vdsat | beta (Vgs - Vth(Vds) - alpha Vds / 2) Vds / (1 + Vds / (Ec L)) |
| saturation | Vds >= Vdsat | beta Ec L / 2 (Vgs - Vth(Vds) - alpha Vdsat) (1 + lambda (Vds - Vdsat)) |

Here Vdsat = Ec L (Vgs - Vth) / (alpha Ec L + Vgs - Vth), and Ith is the current of the 50 mV curve at Vth. n and Voff are fitted over the two decades below Ith, the same window in which S is defined, and the n of a fit over the whole sub-threshold range is reported beside it. alpha, Ec and lambda are fitted where the current is ten times Ith or more. Start values and bounds are fixed, so a rerun gives the same parameters. A fit that does not converge stops the run unless signoff/pending lists it as `miss:fit:DEVICE/CORNER`.

The fit error is the relative error at every swept point above threshold and the error of log10(Ids) below it. It is computed from the fitted model played back in ngspice as a behavioural source with the same decks as the PSP device, after the playback has been compared with the Python model at every point (bound 0.1%). Note that the strong-inversion expression falls to zero at Vth, so the model jumps there and the error close above Vth is large.

## Cell discovery

`ifsense discover` reads each cell from the kit's SPICE netlist and works from its transistors alone. Supplies are found by name and by bulk connection. Pass devices are taken out first: a device is a pass device when both of its channel nets have their own pull-up and pull-down paths that avoid it, and an nMOS and a pMOS pass device between the same two nets with complementary gates form a transmission gate. The remaining devices are grouped into channel-connected stages, and each stage is evaluated at switch level once for each output net, over every assignment of its gate inputs in which copies of one signal agree.

| class | meaning |
| --- | --- |
| static | the output is 0 or 1 for every assignment |
| clocked | one driver, whose output floats for some assignments |
| clocked-mux | two or more drivers of one net, each of which can float |
| transmission-gate | an nMOS and a pMOS pass device between two nets |

A storage loop is a cycle of stages through nets that holds an inverting static stage and a conditional element. Each input is followed through inverters and buffers, with its inversions counted, and the role rules are applied in this order: clock, asynchronous clear and preset, scan select with scan data and data, data, latch or clock-gate enable, output. Where two inputs are symmetric (a scan multiplexer, or the two enables of a clock gate), the tie is broken by pin name and printed as an assumption.

Each role is then checked by a switch-level simulation of the whole cell, which also gives the active edge, the true and inverted outputs and whether an asynchronous pin clears or presets. The same input sequence is run in ngspice at tt, with the clock changing a nanosecond after the other pins and every output sampled at the end of each 2 ns step, and each sample must lie within 10% of the rail that the switch-level simulation expects.

`ifsense discover --netlist FILE CELL` runs the same on a netlist of your own, such as the small cases in tests/cases.

### Functions and arcs

The state group and its functions come from switch-level runs of the whole cell. The stored value is found for every assignment of the data pins (data, scan data and scan select of a flip-flop, data of a latch, the enables of a clock gate) with the asynchronous pins inactive, and written as a minimal sum of products, so the scan flip-flop gets `next_state : "SCE&SCD | !SCE&D"`. clear and preset name the active level of each asynchronous pin. Where a cell has both, clear_preset_var1 and clear_preset_var2 are the levels of the true and the inverted output in a run with both asserted, at both clock levels.

| cell kind | group | functions and attributes |
| --- | --- | --- |
| flip-flop | `ff (IQ, IQN)` | next_state, clocked_on, clear, preset, clear_preset_var1 and var2 |
| latch | `latch (IQ, IQN)` | data_in, enable, clear, preset |
| clock gate | `latch (IQ, IQN)` with `clock_gating_integrated_cell` | enable of the stored enable (`!CLK`), data_in (`GATE | SCE`), GCLK `function : "CLK&IQ"`, and the clock_gate_clock, enable, test and out pin attributes |

A clock gate is written as a latch group, not as the statetable of the kit's Liberty, because Yosys `read_liberty` stops on the statetable form (tests/test_liberty_cell.py::test_yosys_stops_on_the_shipped_statetable_form). The latch form is read by OpenSTA and Yosys with no warning, and Yosys `clockgate -liberty` picks it (tests/test_liberty_cell.py::test_yosys_maps_to_the_discovered_kit_cells). Its kind is `latch_posedge_precontrol` where the test enable reaches the stored enable.

| arc | timing_type | timing_sense |
| --- | --- | --- |
| clock to each output | rising_edge or falling_edge, by the confirmed active edge | non_unate |
| clear or preset pin to each output | clear where the run forces the output to 0, preset where it forces 1 | by the asserting edge and the output's move |
| latch data to output while open | combinational | by the data_in function |
| latch enable to output | rising_edge or falling_edge, the opening edge | non_unate |
| clock to GCLK | combinational | positive_unate |
| data, scan data, scan select, latch data and clock-gate enables | setup_ and hold_ of the capturing edge (rising for a flip-flop and a clock gate, the closing edge for a latch) | none |

Each arc lists the side states (levels of the other inputs) in which it exists, and the delay and constraint stages measure every one. A constrained pin's side states are those in which it decides the stored value (the Boolean difference of the function), and where that is not every state, the arc carries it as `when`: D of sg13g2_sdfbbp_1 is constrained `when : "!SCE"`. Recovery, removal, minimum pulse width and the non-sequential arcs are not built yet and stand on signoff/pending under their step-5 rows.

Every arc is confirmed in ngspice at tt with the same sampling as the roles: the clock edges store 1 and 0 on every output, each clear or preset forces each output from the other level, the latch passes its data while open, the clock gate passes the clock only while enabled, and each constrained pin is captured at both levels in every side state and then held. Where clear and preset can both be asserted, that run is confirmed too. A failed confirmation stops the run unless signoff/pending holds `miss:discovery:CELL` whose reason names the arc (such as `Q/CLK rising_edge`). The result is written to build/arcs/CELL.json, with the arc identities without values as Liberty in build/arcs/CELL.lib.

This is the part of the output of `ifsense discover` that gives the group, the functions and the arcs of sg13g2_sdfbbp_1, as printed by the CI run of `make test` on a clean clone of commit 4c1fd9e (2026-12-20). The column states counts the side states of each arc.

```
  group: ff (IQ, IQN)
    next_state         SCE&SCD | !SCE&D
    clocked_on         CLK
    clear              !RESET_B
    preset             !SET_B
    clear_preset_var1  H
    clear_preset_var2  L
    Q                  function IQ
    Q_N                function IQN
  pin      related  timing_type    timing_sense    when                 states  confirmed
  Q        CLK      rising_edge    non_unate       -                         8  yes
  Q_N      CLK      rising_edge    non_unate       -                         8  yes
  Q        SET_B    preset         negative_unate  -                        16  yes
  Q_N      SET_B    clear          positive_unate  -                        16  yes
  Q        RESET_B  clear          positive_unate  -                        16  yes
  Q_N      RESET_B  preset         negative_unate  -                        16  yes
  SCE      CLK      setup_rising   -               SCD&!D | !SCD&D           2  yes
  SCE      CLK      hold_rising    -               SCD&!D | !SCD&D           2  yes
  SCD      CLK      setup_rising   -               SCE                       2  yes
  SCD      CLK      hold_rising    -               SCE                       2  yes
  D        CLK      setup_rising   -               !SCE                      2  yes
  D        CLK      hold_rising    -               !SCE                      2  yes
```

### Comparison with the shipped arc list

`ifsense discover --compare` reads the kit's Liberty of the corner (`--corner`, default tt) with liberty-parser and prints, cell by cell, the discovered group, functions, pin functions, clock-gate attributes and arcs beside the shipped ones. It reads no table value. Functions and `when` conditions are compared by truth table, so `(SCE*SCD)+(!SCE*D)` equals `SCE&SCD | !SCE&D`, and a statetable is compared with a latch group by the next state over every assignment of its inputs and state. Every difference is printed as one line. The command fails unless signoff/pending holds `miss:discovery:CELL` whose reason names the difference by its label (such as `D/CLK setup_rising` or `group kind`), or the step-5 row of a shipped arc that is not built yet (recovery, removal, pulse width, non-sequential). No difference is treated as one of form only, so every difference stands on signoff/pending.

The comparison at tt shows the discovered arcs of sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_dlhrq_1 equal to the shipped ones apart from the step-5 arcs. sg13g2_sdfbbp_1 and sg13g2_slgcp_1 differ in the `when` of their constrained pins, which the shipped library leaves out, in the statetable of the clock gate, and in the shipped `when : "SCE"` clock arcs of the scan flip-flop, which the delay stage adds only where side states change a delay by more than the arc bound. signoff/pending gives each difference with its reason.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and never edits. signoff/ifsense.toml configures it and includes the locked limits signoff/ifsense.limits.toml. Only the last line SIGNOFF PASS counts as signed off; SIGNOFF OPEN means that what failed stands on signoff/pending.

Until the first Liberty exists, the device figures are judged by a bench that signoff runs at every corner (benches/devices.sp). It measures Vth, Vth at VDD, DIBL, S, Ion and Ioff of the same sizes inside ngspice with a 0.5 mV step and the gate swept downward, and its post script compares them with build/devices/CORNER.json. Each figure must agree within 5% at every corner. The post script also reads build/devices/CORNER.fit.json, so that the S proof (ln(10) n kT/q against S, bound 5%) and the playback deviation (bound 0.1%) are judged by spec rows at every corner too.

signoff/pending is the one list of what is not met: every part of the specification not built yet and every measured miss. CI prints it. A missed accuracy gate (kit median, unseen points, timed paths) is never parked there, and `ifsense pending --check` fails if one is.

## Layout

| path | contents |
| --- | --- |
| ifsense/ | the package: kit.py, cli.py, pending.py, spice/ (templates, runner, pool), devices/ (extraction, fit, playback), netlist/ (reader, stages, loops, switch-level simulation), arcs/ (roles, Boolean functions, state groups, arcs, confirmation runs, comparison), liberty/ (Liberty reader and cell writer) |
| benches/ | the signoff bench deck and its post script |
| signoff/ | ifsense.toml, the locked ifsense.limits.toml, pending |
| reports/ | short committed reports, each naming the run that made it |
| doc/ | design_review.rst |
| tests/ | unit tests; cases/ holds inputs the project writes, fixtures/ files taken from elsewhere |
| .ci/run | the CI script; it runs `make test` |
