# ifsense

ifsense characterises the sequential cells of the IHP SG13G2 standard-cell library (sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhrq_1, sg13g2_sdfbbp_1 and sg13g2_slgcp_1) from their transistors. It extracts the kit's low-voltage PSP devices by the method of the MOSFET DC Models handout, reads each cell's netlist to find its storage loops, pins and timing arcs, measures setup and hold by bisection under a pass-fail and a clock-to-Q pushout criterion, writes Liberty that OpenSTA and Yosys read, and ranks the devices of each cell by how far a threshold shift moves its constraints. Every number it writes comes from its own ngspice runs of the kit's models. The tables describe the kit's schematic netlist (sg13g2_stdcell.spice), which holds no layout parasitics, so they are not timing models of the laid-out cells. No table is copied from a shipped library, and no failed run is given a default.

Built today: the extraction of Vth, Vth at VDD, DIBL, S, Ion and Ioff for every device size of the five cells at the corners tt, ss and ff, with the fit of the handout's piecewise drain-current model; the discovery of each cell's stages, storage loops, pin roles, state group, functions and timing arcs from its transistors, confirmed in ngspice; the delay, slew and pin capacitance tables of every delay arc, written as Liberty for each cell, corner and criterion and signed off; and the refined setup and hold tables of sg13g2_dfrbpq_1 and sg13g2_dfrbp_2 under both criteria at every corner, with the unseen-point gate. The other setup and hold tables and the drift study are listed in signoff/pending until they land, and where a file has no setup and hold its two Liberty variants hold the same tables.

## Set-up and use

You need Python 3.11 or newer, ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and the machine's `signoff` command. Two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make run` | makes the venv in .venv, installs ifsense and runs `ifsense run`: the devices at the three corners, the discovery of the five cells with its comparison, and their tables and Liberty at every corner |
| `make test` | makes the venv, runs the unit tests, the extraction, the discovery with its comparison and edge sweep, the committed Liberty with its rebuilt sample, the timed paths, the Yosys mapping, the corners check and `signoff run signoff/ifsense.toml` for each criterion (what CI runs) |

`make run` writes build/devices/CORNER.json (figures), build/devices/CORNER.fit.json (fitted parameters, proofs and fit error), the sweeps in build/devices/sweeps/, the histograms in build/devices/histograms/, the committed report reports/devices.md, build/arcs/CELL.json, build/tables/CORNER/CELL.json and build/lib/CRITERION/CORNER/CELL.lib. The committed delay tables come from `ifsense characterise --committed pass-fail --refine` of each corner on the code of commit 8f71cd4, run in this checkout on 2026-12-22 (20:47 to 23:32 UTC, the three corners side by side on 8 cores, AMD EPYC), refined from the grids of the files before. ngspice counted 1195 CPU minutes over 48699 decks, which include the decks of refinement rounds that an earlier rule for cell centres decided and that its successor replayed from the deck cache. `ifsense liberty` then decided the when splits over the three corners, and kept every timing group of the files before. reports/liberty.md names the run. You then copy build/lib/ into liberty/ and commit it with reports/liberty.md.

## The command

| command | what it does |
| --- | --- |
| `ifsense devices [--corner tt] [--jobs N] [--cells CELL ...]` | sweeps every device size of the cells, extracts its figures, fits the piecewise model and plays it back |
| `ifsense discover [CELL ...] [--netlist FILE] [--jobs N] [--compare [--corner C] [--liberty FILE]]` | finds stages, storage loops, pin roles, functions and arcs of each cell, confirms them in ngspice, and with --compare prints them beside the arcs of the kit's Liberty of the corner (or of FILE) |
| `ifsense discover --sweep [CELL ...] [--netlist FILE] [--jobs N]` | tries every single-pin edge from every reachable state of each cell, confirms each output move in ngspice and checks that an arc of build/arcs/CELL.json covers it |
| `ifsense characterise [CELL ...] [--corner C] [--jobs N] [--committed CRITERION [--refine]]` | measures the delay, slew and input capacitance tables of each delay arc in ngspice and refines the grids; with --committed it measures on the grids of liberty/CRITERION/CORNER/CELL.lib, refined from them with --refine and without refinement otherwise |
| `ifsense constraints [CELL ...] [--corner C] [--jobs N] [--committed CRITERION [--only TYPE --edge EDGE [--sampled]]]` | searches setup and hold of the flip-flops, the latch and the clock gate (default: all five cells) under both criteria, refines each grid and writes build/constraints/CORNER/CELL.json; with --committed it searches the grids of liberty/CRITERION/CORNER/CELL.lib without refinement, --only and --edge search one table again, and --sampled only the points of that table that liberty/sample names |
| `ifsense liberty [CELL ...] [--corner C] [--criterion K] [--committed K]` | writes build/lib/CRITERION/CORNER/CELL.lib from build/arcs, build/tables and build/constraints, with the when splits decided over the tables of every corner, or with `--committed` those of the committed files |
| `ifsense sample [--jobs N] [--part P]` | copies every file of liberty/ into build/lib and rebuilds the tables of liberty/sample over the copies: delay tables, then the sampled points of setup and hold tables with the rest carried from the committed files, then the Liberty |
| `ifsense check paths --corner C [--criterion K]` | the timed paths of tests/cases/timed_paths.v in OpenSTA against ngspice, with the SPEF and SDF reads |
| `ifsense check mapping --corner C --criterion K [--must-place CELL]` | maps tests/cases/mapping.v with Yosys dfflibmap and clockgate on the five written files, and fails unless a register is placed and each cell of --must-place serves one; a design without a register is refused |
| `ifsense check corners --criterion K [--lib-dir DIR]` | reads the Liberty of the three corners together in OpenSTA, reports the worst paths of tests/cases/timed_paths.v at each corner and fails on any warning |
| `ifsense check unseen [--corner C] [--cell CELL] [--criterion K] [--draw N --seed S]` | the unseen-point gate of the setup and hold tables, which fails at a corner where it judges no point, or with --draw a score at fresh points |
| `ifsense run [--jobs N]` | devices, discovery, tables, setup and hold, and Liberty of the five cells at every corner |
| `ifsense report --tables-run TEXT --signoff-run TEXT [--cost FILE --cost-run TEXT --slowest-trial S --slowest-trial-run TEXT --machine-trial S --machine-trial-run TEXT]` | writes reports/liberty.md from build/tables, the signoff reports of both criteria, the timed-path results and a CI cost file, whose table prices each item at release on the slowest machine measured too; `--cost-only` writes the cost section alone again |
| `ifsense report --constraints --tables-run TEXT [--signoff-run TEXT] [--unseen-not-run REASON] [--out FILE] [--step-study FILE] [--before FILE --before-run TEXT] [--moved-from DIR --moved-from-run TEXT] [--bench FILE ...] [--max-step-bench FILE] [--table-bench FILE] [--price FILE] [--cost FILE --cost-run TEXT]` | writes reports/constraints.md from build/constraints, the unseen-point results, the pushout signoff report (where a signoff run has judged the tables), the benchmarks (`--bench` repeated for several runs of the one-point bench) and the CI cost file, the price of a corner of a cell from `--price`, with the figures of an earlier report, the banded searches and the grid points that moved from earlier committed tables |
| `ifsense pending [--check]` | prints signoff/pending; with --check it fails on a garbled row, a parked accuracy gate or an unbuilt row of a gate whose part exists |

A cell name that is missing from the kit is replaced by its nearest sibling (same family, nearest drive), and the substitution is printed and written into the report. A name of another kit fails.

Every simulation is a deck rendered from a Jinja2 template in ifsense/spice/templates. The deck's first lines name the ngspice version and the hash of the model files, and results are cached by the deck text in build/cache, so a kit change misses the cache. joblib also drops every cached result once the code of the runner's `run` function changes, and two commands that share a cache while that happens can stop on a missing cache file, so such a change is best followed by one command alone. Each worker runs one deck at a time in its own folder under build/runs, with the kit's .spiceinit copied beside the deck and one thread. The runner raises on a missing, repeated or non-finite figure, on any ngspice error or non-convergence, and on a failed measure that the deck has not declared as one that may fail. One message is let pass: "Timestep too small" at a time that equals a stop time of the deck's tran lines to the six digits that ngspice prints, where the last step before the stop rounds to almost nothing and the interval is integrated whole. A search deck of sg13g2_sdfbbp_1 at tt (D hold rise at 1.8852 and 2.5074 ns) stopped so in one of its 32 trials, at 20.3435 ns, and gave the same 32 outcomes and delays with its stop 10.5 ps earlier, where ngspice printed no such message (run in this checkout on commit b347242).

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
| clear or preset pin released, to each output that the release moves | clear where the output falls, preset where it rises, with a `when` that holds in exactly the levels at which it moves | by the releasing edge and the output's move |
| latch data to output while open | combinational | by the data_in function |
| latch enable to output | rising_edge or falling_edge, the opening edge | non_unate |
| clock to GCLK | combinational | positive_unate |
| data, scan data, scan select, latch data and clock-gate enables | setup_ and hold_ of the capturing edge (rising for a flip-flop and a clock gate, the closing edge for a latch) | none |

The release of a clear or preset pin moves an output where the state that it forced does not hold once it lets go. Every level of the clock, the data pins and the other asynchronous pins is tried at switch level with the pin asserted and then released. sg13g2_dlhrq_1 gets `Q/RESET_B preset when GATE&D`, the clear released while the latch is open and D is high, and sg13g2_sdfbbp_1 gets `Q/SET_B clear when !RESET_B` and `Q_N/SET_B preset when !RESET_B`, the preset released while the clear stays asserted. The kit's Liberty holds neither, so both stand on signoff/pending as differences, with their ngspice figures. They are written as clear and preset arcs with a `when` and an `sdf_cond`. On the files of commit 9cc683b, run in this checkout, OpenSTA read the three corners together with no warning (`ifsense check corners`), wrote their COND into SDF and read it back with every arc annotated (`ifsense check paths`, 22 COND entries against 22 conditional groups), and Yosys mapped with them (`ifsense check mapping`). signoff arcs does not simulate the release of SET_B under an asserted RESET_B, so tests/test_release_arcs.py times those two moves in a deck of its own against the tt tables (miss:arcs-not-simulated on signoff/pending).

Each arc lists the side states (levels of the other inputs) in which it exists, and the delay and constraint stages measure every one. A constrained pin's side states are those in which it decides the stored value (the Boolean difference of the function): D of sg13g2_sdfbbp_1 is measured with SCE low and SCD at both levels. The arc carries no `when`, as in the kit's Liberty, and the table written is the largest over its side states. A flip-flop with a scan select gets its clock arcs twice, as the kit's Liberty writes them: unconditional, over every side state, and `when` the scan select is active (`Q/CLK rising_edge when SCE` on sg13g2_sdfbbp_1), over the side states of the scan path, with tables of its own and a confirmation that stores 1 and 0 through SCD. Recovery, removal, minimum pulse width and the non-sequential arcs are not built yet and stand on signoff/pending under their step-5 rows.

Every arc is confirmed in ngspice at tt with the same sampling as the roles: the clock edges store 1 and 0 on every output, each clear or preset forces each output from the other level, the latch passes its data while open, the clock gate passes the clock only while enabled, and each constrained pin is captured at both levels in every side state and then held. Where clear and preset can both be asserted, that run is confirmed too. A failed confirmation stops the run unless signoff/pending holds `miss:discovery:CELL` whose reason names the arc (such as `Q/CLK rising_edge`). The result is written to build/arcs/CELL.json, with the arc identities without values as Liberty in build/arcs/CELL.lib.

This is the part of the output of `IFSENSE_CACHE=build/cache ifsense discover sg13g2_sdfbbp_1 --jobs 1` that gives the group, the functions and the arcs of sg13g2_sdfbbp_1, run in this checkout on commit affb425 on 2026-12-21. The column states counts the side states of each arc.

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
  Q        CLK      rising_edge    non_unate       SCE                       4  yes
  Q_N      CLK      rising_edge    non_unate       SCE                       4  yes
  Q        SET_B    preset         negative_unate  -                        16  yes
  Q_N      SET_B    clear          positive_unate  -                        16  yes
  Q        RESET_B  clear          positive_unate  -                        16  yes
  Q_N      RESET_B  preset         negative_unate  -                        16  yes
  Q        SET_B    clear          negative_unate  !RESET_B                 16  yes
  Q_N      SET_B    preset         positive_unate  !RESET_B                 16  yes
  SCE      CLK      setup_rising   -               -                         2  yes
  SCE      CLK      hold_rising    -               -                         2  yes
  SCD      CLK      setup_rising   -               -                         2  yes
  SCD      CLK      hold_rising    -               -                         2  yes
  D        CLK      setup_rising   -               -                         2  yes
  D        CLK      hold_rising    -               -                         2  yes
```

### Edge sweep

The role rules say which arcs a cell should have. `ifsense discover --sweep` checks that none is missing, by trying every input edge in every state that the cell can reach. It reads the arcs that `ifsense discover` wrote to build/arcs/CELL.json, so you run it after discovery.

The states are found at switch level. From the preload that stores 0, each input pin is toggled in turn, and every new state is explored the same way until none appears. A state is the level of every net, so it holds the stored values together with the input levels, and only the states that the cell can reach are tried. Each edge is settled twice: with the pin at its new level, which gives the rise or fall of each output, and with the pin at X, where an output that goes to X and settles back to its old level is marked as a glitch. Each output move found in this way is an event.

Every event is then run in ngspice at tt. A walk through the states that takes every edge at least once is cut into decks of up to 120 edges, and each deck replays the preload and the shortest path to its first state before its share of the walk. A step lasts 2 ns, with input edges of 50 ps and 5 fF on every output, as in the confirmations. ngspice shows a rise or a fall where the output starts and ends within 10% of opposite rails, and a glitch where it starts and ends at one rail and crosses half the supply in between. An output that ends a step off the rails stops the run. An edge that the walk takes more than once is judged at every visit.

| verdict | meaning | needs an arc |
| --- | --- | --- |
| confirmed | ngspice shows the switch-level move at one visit or more | yes |
| not confirmed | the switch level shows a move that ngspice shows at no visit | no |
| ngspice only | ngspice shows a move that the switch level does not | yes |

An event is covered by an arc whose pin is the output, whose related pin is the pin that moved, whose `when` is true for the levels that the other inputs held before the edge, and whose timing type and sense allow the move. The sense allows an output move in the direction of the pin's edge where it is positive_unate, in the other direction where it is negative_unate, and in either where it is non_unate. A glitch is a rise and a fall, so only an arc that allows both covers it.

| timing_type | pin edge | output move |
| --- | --- | --- |
| rising_edge | rise | as the sense allows |
| falling_edge | fall | as the sense allows |
| combinational | either | as the sense allows |
| combinational_rise, combinational_fall | either | rise (fall), as the sense allows |
| clear | as the sense allows | fall |
| preset | as the sense allows | rise |
| setup, hold, recovery, removal, skew, non_seq, nochange, pulse width and period | never | never |

A clear or preset arc therefore covers the edge of its pin that its sense allows: the asserting arcs cover the asserting edge, and the release arcs of discovery cover the releasing edge in the levels of their `when`. Constraint arcs time one input against another and give no output delay, so they cover no event. An event that no arc covers fails the run unless signoff/pending holds `unbuilt:3:arc:CELL/PIN-OUTPUT-MOVE` (such as `unbuilt:3:arc:sg13g2_dlhrq_1/RESET_B-Q-rise`) or `miss:discovery:CELL` whose reason names `PIN-OUTPUT-MOVE` as a whole.

For each cell the command prints the states and edges tried, the counts of events at switch level and in ngspice, and one line for each pin edge, output and move. The column switch counts the states in which the switch level shows the move, and ngspice those in which ngspice shows it. The figure is the delay from the 50% point of the input edge to the 50% crossing of the output, or for a glitch and a move that ngspice does not confirm, the largest swing of the output from where it started. A line under an uncovered event gives its side states and where ngspice first showed it. build/arcs/CELL.sweep.json holds the states, every edge tried with its ngspice figures, and every event with its verdict and cover. The run ends on `sweep: PASS` or `sweep: FAIL` and exits 1 on FAIL. A netlist that cannot be read, a missing cell or discovery record and a failed ngspice run end the run on one line that begins `sweep: FAIL:`.

This is the table of sg13g2_dlhrq_1 from `IFSENSE_CACHE=build/cache ifsense discover --sweep --jobs 2`, run in this checkout on commit 9cc683b on 2026-12-21, after discovery began to emit the release arcs.

```
sg13g2_dlhrq_1: 10 states, 30 edges tried, 43 steps in 1 ngspice deck at tt
  8 events at switch level, 8 confirmed in ngspice, 0 not confirmed, 0 in ngspice only
  pin      edge  output  move    switch ngspice  figure           cover
  D        rise  Q       rise         1       1  207 ps           Q/D combinational
  D        fall  Q       fall         1       1  179 ps           Q/D combinational
  GATE     rise  Q       rise         1       1  185 ps           Q/GATE rising_edge
  GATE     rise  Q       fall         1       1  184 ps           Q/GATE rising_edge
  RESET_B  rise  Q       rise         1       1  100 ps           Q/RESET_B preset when GATE&D
  RESET_B  fall  Q       fall         3       3  83 ps            Q/RESET_B clear
```

The five cells take 9 decks of 797 steps. Their first run, on the same deck texts earlier that day (commit fb5e468), took 53 CPU seconds of ngspice, 42 of them for the 80 states and 480 edges of sg13g2_sdfbbp_1, and the named run recalled the decks from the deck cache. The glitches that the switch level shows at the falling clock of the three flip-flops and the clock gate swing the output by 5 mV at most in ngspice, so none is confirmed. The first run, before the release arcs, found three confirmed events that no arc covered: the clear of sg13g2_dlhrq_1 released while the latch is open and D is high, and, on sg13g2_sdfbbp_1 with RESET_B low, the release of SET_B, which moves Q from 1 to 0 (169 ps to 171 ps) and Q_N from 0 to 1 (133 ps to 135 ps) at every level of CLK, D, SCD and SCE, because the clear takes over once the preset lets go. The release arcs of discovery cover all three in the named run, which ends `sweep: PASS`.

### Comparison with the shipped arc list

`ifsense discover --compare` reads the kit's Liberty of the corner (`--corner`, default tt) with liberty-parser and prints, cell by cell, the discovered group, functions, pin functions, clock-gate attributes and arcs beside the shipped ones. It reads no table value. Functions and `when` conditions are compared by truth table, so `(SCE*SCD)+(!SCE*D)` equals `SCE&SCD | !SCE&D`, and a statetable is compared with a latch group by the next state over every assignment of its inputs and state. Every difference is printed as one line. The command fails unless signoff/pending holds `miss:discovery:CELL` whose reason names the difference by its label (such as `D/CLK setup_rising` or `group kind`), or the step-5 row of a shipped arc that is not built yet (recovery, removal, pulse width, non-sequential). A state group of another form is the one exception. Where its next state agrees on every assignment, the command runs Yosys `read_liberty` and `read_liberty -lib` on build/arcs/CELL.lib and on the shipped cell, copied with the library header into a file of its own, and prints the difference as one of form with what Yosys did. A difference of form needs no row. The command fails if Yosys is not on PATH or does not read the discovered form without a warning, and a state group that differs at any assignment stands on signoff/pending like every other difference.

The run of `.venv/bin/ifsense discover --compare sg13g2_slgcp_1` at commit e68e5f3 prints this line for the clock gate:

```
form: sg13g2_slgcp_1: the state group is latch (IQ, IQN) here and statetable (CLK GATE SCE : int_GATE) in the shipped library; the next state agrees on all 16 assignments of inputs and state; Yosys read_liberty reads this form and stops on the shipped one (ERROR: Missing function on output int_GATE of cell sg13g2_slgcp_1), and read_liberty -lib reads both
```

The comparison at tt (`ifsense discover --compare`, run in this checkout on the arcs of commit affb425) shows the discovered arcs of the five cells equal to the shipped ones apart from the step-5 arcs and the release arcs, which only discovery writes: `Q/RESET_B preset when GATE&D` of sg13g2_dlhrq_1 and `Q/SET_B clear when !RESET_B` and `Q_N/SET_B preset when !RESET_B` of sg13g2_sdfbbp_1, which stand on signoff/pending with their ngspice figures. The statetable of the clock gate differs in form only, as shown above.

## Delay tables and Liberty

`ifsense characterise` measures every delay arc of build/arcs/CELL.json (clock to output, clear and preset to output, latch data and enable to output, clock to GCLK) at one corner. An edge is one side state after one history that loads the arc's starting state. A preload deck runs the history's vectors alone and saves the voltage of every node where the measured ramp starts (ifsense/spice/templates/delay_preload.sp). One delay deck then covers one edge and one input transition: it starts from that state with `.ic` on every saved node and runs one transient for each output load of that table row in a single model load (ifsense/spice/templates/delay.sp).

| part of the deck | how |
| --- | --- |
| cell | the kit's subcircuit from sg13g2_stdcell.spice, supply at the corner's VDD, the load capacitor on the measured output only |
| history | every way the cell allows to load the starting state: the clock (or enable) storing 0 and storing 1, each asynchronous pin asserted and released at each clock level, and the side state set at once where that alone sets the output. The side state follows, set at once, clock first or clock last. The inputs step through vectors 1 ns apart with 20 ps edges. Each sequence is run at switch level first and kept only where the output sits at its start level before the measured edge and moves after it (ifsense/timing/stimulus.py) |
| preload | the vectors of the history, with the largest load of the table's grid on the output, run until the output has settled for that load (1 ns plus 20 ns per pF) after the last vector |
| measured edge | from the saved state, with every other input at the level that the vectors leave, a straight ramp 20 ps after time zero whose 20-80% time is the table's input transition, so a full ramp of transition / 0.6 |
| delay | input at 50% to output at 50% of the swing |
| transition | output between 20% and 80% of the swing, divided by slew_derate_from_library |
| settled output | within 5% of its start rail at the edge and of its final rail at the end of the run, or the run stops |
| simulator | reltol 1e-4, trtol 1, chgtol 1e-17 C and a 1 Tohm shunt on every node, and a largest step that each load's transient takes by its load: 5 ps up to 10 fF and 20 ps above; each load's transient ends once its output has settled after the edge. At ngspice's default chgtol of 1e-14 C, more than the 1 to 300 fC that the output moves, the step control left the transition of sg13g2_dfrbpq_1 Q from CLK at ff (2.5074 ns, 1 fF) 0.57 ps high at a 50 ps step against a 0.5 ps step (probe decks from time zero in this checkout on commit d793b9e, 2026-12-22). tests/test_delay_step.py finds every delay and transition of three decks (a fast output at ff, the scan output and a preset at ss, 1 to 300 fF) within 0.039 of the 5% / 2 ps bound of the same deck at a 0.5 ps step |

The thresholds, the derate and the first grid are read from the header of the kit's Liberty of the corner. A side state in which the output cannot start at the other level has no edge and is recorded as such (a clear of sg13g2_dlhrq_1 while it is transparent with D low).

The levels at the measured edge are the same after every history, but the charge left on the nodes between stacked devices of the clocked stages is not. At ff (-40 C) it does not leak away before the edge: in the run of the committed tables, the fall transition of sg13g2_sdfbbp_1 Q_N from SET_B (2.5074 ns, 1 fF, CLK, RESET_B high and the data pins low) is 42.37 ps after RESET_B asserted and released with CLK high and 38.60 ps after CLK stored 0, and a plain transient of the first history gives 42.43 ps (tests/test_delay_history.py). Each side state's table is the largest delay and the largest transition over its histories, and build/tables keeps the table of every history beside it.

Each table is written with the slowest side state at every point, the largest delay and the largest transition. Where a faster side state lies further from that table than the arc bound (5% or 2 ps, whichever is larger), the side states are grouped and each group gets a timing group of its own with a `when` that holds in exactly those states, beside the unconditional one.

The grouping is decided once over the three corners, so that the files of a cell hold the same timing groups in the same order at tt, ss and ff, as OpenSTA needs to carry an arc from one corner to the next in a multi-corner analysis. Two side states share a group only where they share one at every corner, so a split that one corner needs is written at all three, each corner with its own tables, and the groups follow the order of the side states. `ifsense liberty` decides it from build/tables of every corner and fails where one is missing. A rebuild of one corner (the CI sample and every planted fault) cannot decide it, so `ifsense liberty --committed CRITERION` writes the groups that liberty/CRITERION/CORNER/CELL.lib holds, reading each committed `when` back onto the side states, and fails where a committed `when` is not the condition of a group of them. A full run that decides otherwise rewrites every corner. `ifsense check corners` reads the three corners together.

The grid starts from TIMING_DELAY_7x7ds1 (input_net_transition by total_output_net_capacitance), or with `--committed CRITERION --refine` from the grid of the committed file. The midpoint of every interval on every grid line and the centre of every grid cell is then run directly, at the edges that are slowest at a corner of its grid cell, and compared with bilinear interpolation of the table. Where a delay or a transition misses by more than half the arc bound (5% or 2 ps, whichever is larger), the point's coordinate off the grid is added to its axis, the original points are kept, and the check repeats on the new grid. Half the bound covers the whole interval: along a grid line the error of linear interpolation is zero at both ends of an interval, and where the figure bends one way only there it is convex or concave, so its largest value is at most twice its value at the midpoint. Against the full bound at the midpoint alone, the transition of sg13g2_dfrbp_2 Q_N from RESET_B at ss (0.6 ns) passed at 12.2 fF (-4.28%) and missed at 7 fF (-5.64%). A table that needs more than 8 added points on one axis stops the run with the table named. A table whose grid differs from the header's gets its own lu_table_template.

Input pin capacitance is the charge of one edge over one swing. Each input gets two pulses at the smallest transition of the template, with the other inputs held at each of their assignments in turn, and the charge through the pin's source over 1.5 ns after each edge of the second pulse, divided by VDD, gives rise_capacitance and fall_capacitance. The largest over the assignments is written, and capacitance is the mean of the two.

`ifsense liberty` writes build/lib/CRITERION/CORNER/CELL.lib for the criteria pass-fail and pushout, one cell a file, with the library name ifsense_CRITERION_CORNER_CELL (pass-fail written pass_fail), because OpenSTA warns when a second file brings a library name it has already read.

| part of the file | source |
| --- | --- |
| units, thresholds, slew derate, nominal and operating conditions, table templates | the header of the kit's Liberty of the corner, and nothing else of that file |
| area | width times height of the SIZE of the cell in the kit's LEF (sg13g2_stdcell.lef) |
| group, functions, pins and arcs | build/arcs/CELL.json |
| tables and capacitances | build/tables/CORNER/CELL.json, converted to the declared units in one function (ifsense/liberty/header.py) |
| max_transition of inputs, max_capacitance of outputs | the largest index of the written grids |
| first comment | the command, the commit, the date, the ngspice version, the model hash, the criterion and the pushout percentage |

The setup and hold groups of a flip-flop, the latch and the clock gate come from build/constraints/CORNER/CELL.json, and are written at all three corners or at none. A cell that signoff/pending lists as `unbuilt:3:constraints:CELL`, or as `unbuilt:3:constraints:CELL/CORNER` for any corner, is written without them at every corner, with a note naming any record that is left out; any other such cell without its record fails. The latch's groups are setup_falling and hold_falling, on the closing edge of its gate. signoff liberty notes the groups left out. The committed files are liberty/CRITERION/CORNER/CELL.lib, copied from build/lib after `ifsense characterise`, `ifsense constraints` and `ifsense liberty` (the last stages of `make run`), and reports/liberty.md and reports/constraints.md name the runs that made them. The setup and hold of sg13g2_dfrbpq_1 and sg13g2_dfrbp_2 at every corner come from one run, searched from the saved preload state with checks by two trials at the 5 ps step, which reports/constraints.md names. reports/constraints_dfrbp_2.md is the report of the earlier run of sg13g2_dfrbp_2 at ss and ff, whose tables these replace.

## Setup and hold search

`ifsense constraints [CELL ...] [--corner C]` searches the setup and hold of the flip-flops, the latch and the clock gate, refines each table's grid and writes build/constraints/CORNER/CELL.json, from which `ifsense liberty` writes the setup and hold groups (rise_constraint and fall_constraint) of both criteria. The latch's and the clock gate's tables have not been searched in a run yet: signoff/pending lists them, and their files hold no setup and hold.

Each search is one deck and one model load (ifsense/spice/templates/constraint.sp). The flip-flop is first loaded with the value opposite to the one the trial must store, by vectors checked at switch level. The constrained pin then changes at the offset before the clock edge (setup) or after it (hold), measured between 50% crossings. A trial moves that edge by altering the PWL vector of the pin's source (`alter @vD[pwl] = pwl_edge`, its two edge times set with `let` from the trial's lattice count), so the deck never calls `reset` or `alterparam` and parses the models once. Offsets are whole counts of a 0.25 ps lattice, so the final bracket of a bisection is the lattice interval that holds the boundary wherever the search started, where the outcomes are monotone on the lattice. Close to metastability they are not: at the largest slews the clock-to-output delay varies by up to 0.9 ps from one lattice step to the next, and the pass-fail outcome of a hold can fail one step above a pass, so over a band of a few lattice steps the bracket depends on the trials that the search happened to run (reports/constraints.md lists the grid points where that moved a committed value by more than 0.5 ps). The deck's control loop runs these trials:

| trial | offsets |
| --- | --- |
| reference | the data edge far from the clock edge (0.3 ns plus both full ramps), which gives the reference clock-to-output delay |
| scan | the first three points of a table, and a search that the steps below could not close: up to 16 offsets a power of two of lattice steps apart, over plus and minus that far offset |
| anchor | a seeded search: one offset 0.3 ns below its windows, which must fail under both criteria |
| bisection | for each criterion, a fixed count of halvings of the bracket from the scan, or of a window around the predicted boundary, down to one lattice step |

| criterion | a trial passes when |
| --- | --- |
| pass-fail | the output lies within 10% of the rail of the value that should be stored at the end of the window, 2 ns after the latest edge |
| pushout | pass-fail holds and the delay from the clock's 50% crossing to the output's last 50% crossing is at most 1.1 times the reference |

Those are the criteria of a flip-flop. The latch and the clock gate have their own, each decided by the judge macro of ifsense/spice/templates/constraint_judge.sp, whose name the search carries (search_deck.JUDGES). A latch waits with its gate open for the closing edge, and a clock gate with CLK low; the transient of a clock-gate trial ends with CLK still high, so its end closes the CLK-high phase.

| judge | pass-fail passes when | pushout passes when pass-fail holds and |
| --- | --- | --- |
| latch-setup | the output lies within 10% of the stored rail at the end | the delay from the data edge's 50% crossing to the output's last 50% crossing is at most 1.1 times the reference, with the data edge far ahead of the closing edge |
| latch-hold | the output lies within 10% of the stored rail at the end | the output's peak excursion from that rail after the gate closes is at most 10% of the swing |
| gate-one (a clock gate storing 1) | GCLK rises through 90% of the rail after the clock's 50% crossing and never falls back through 90%, nor through 10% as a runt pulse before the rise would, to the end | the delay from the clock's 50% crossing to GCLK's last 50% crossing is at most 1.1 times the reference |
| gate-zero (a clock gate storing 0) | GCLK stays within 10% of ground from the start of the clock's rise to the end | the stored enable node that discovery finds (int_GATE) lies within 10% of the swing of the level that it holds for 0, from the clock's 50% crossing to the end |

tests/test_judges.py runs each judge in ngspice on synthetic waveforms: a runt GCLK pulse, a runt before a full rise, a pulse that falls back, a pulse while the clock rises, GCLK at 8% with int_GATE at 30%, a latch output that droops after the gate closes, and each bound just inside and just past. The judges never pass a measured time back to ngspice, which prints it to six digits only. tests/test_judge_confirm.py searches one latch setup and the clock gate's GATE setup of both stored values at tt and checks them against plain transients, as below for the flip-flop.

The deck prints every trial (offset, both outcomes, delay, lowest and highest output) and decides nothing that is written. Python reads the log, checks that each criterion's outcomes are monotone in the offset and that its final bracket is one lattice step wide (ifsense/timing/search.py), and writes the greatest failing offset plus the bracket width, which is the least passing offset. Hold uses the same rule with the offset counted after the clock edge. The largest value over the side states is kept. A trial of the search deck gives the same outcome and delay, to the printed digits, as the same trial in a deck of its own with the edge written into the netlist (tests/test_search_deck.py).

Seeds, windows and refinement read the validated boundaries of the log (greatest failing and least passing trial) and never the written value, so a fault in the pick changes no deck (tests/test_pick_apart.py). A window is a power of two of lattice steps, 2 ps wide at least, around the predicted boundary with its uncertainty on either side. Where the bracket of a seeded search does not close, a second deck on the same timing, with the printed reference delay and no reference or anchor trial, bisects a window twice as wide from the end that the first window found (or the span between the log's greatest failing and least passing trial, where that is shorter), and the trials of both decks are validated as one log. A seeded deck that fails, or whose log is not monotone, runs again in a window eight times as wide. A search that still does not close runs the full scan.

Close to the offset where the cell loses the value it stores, outcomes can flip over a step or two, so the trials that a bisection happens to visit would decide the bracket. Where every pass at or below the greatest failing trial lies within two lattice steps (0.5 ps) of it, a band deck on the same timing, with the printed reference delay, runs every lattice offset from the lowest such pass to four steps above the greatest failing trial. Its trials take the place of the log's at the same offsets, and the written value is the greatest failing trial plus one step, wherever the bisection landed. A band wider than two steps fails the search as a log that is not monotone does, and where the full scan fails too the run stops with the point named. Each search keeps the width of its band under each criterion in build/constraints, and reports/constraints.md lists every banded search (tests/test_search.py, tests/test_constraints.py).

The grid starts from the header's CONSTRAINT_4x4 (constrained-pin transition by clock transition). The first three points run the full scan, and each later point of the header's grid is seeded from the points before it (the bilinear extension of its three neighbours, or the straight extension of the two before it on the first row or column). The grid is then refined in rounds:

1. Along every grid line of each axis, a cubic through the four nearest grid points predicts the error of linear interpolation at each interval midpoint. Where the predicted error of either criterion passes half the bound (5% or 2 ps, whichever is larger), the midpoint is added to its axis, the new points are searched and the prediction repeats.
2. Every cell centre of the grid and every interval midpoint on its four edges is then checked by two trials a criterion, after a reference trial, in one deck on the timing that its full search would have. The table's value there less and plus the bound, with the 5% taken of the smallest magnitude in that span, is rounded inward to the lattice. The lower trial must fail and the upper one pass, in one side state at least and in every side state, so that the largest boundary over the side states lies within the bound. A point whose check fails, whose check deck fails, or whose grid cell has a banded corner point is searched in full. Where bilinear interpolation misses the direct value of either criterion by more than the bound, the point's coordinates off the grid are added, and the round starts again (tests/test_refine.py).

The per-axis prediction sees a saddle, whose errors along the two axes cancel at a cell centre, and the centre search sees a kink that no fit through the grid points can (tests/test_refine.py). A table that needs more than 16 added points on one axis stops the run. Setup and hold bend like the square root of slew near the smallest slews and cross zero, where the bound is 2 ps, so the refined grids are far denser than the delay grids (reports/constraints.md).

The points of new grid lines are searched in phases along each line. The middle point of a line is seeded from a cubic through the grid before the addition. The cubic misses where the table bends across the line, which is why the line was added, and that miss changes little along the line, so the two ends are then seeded from the cubic plus the middle point's miss, and every later point from the cubic plus the miss interpolated between the searched points on either side. A point where two new lines cross is searched last, with the misses of both lines added. A check point is seeded from a cubic through the nearest grid points on each axis, with twice the gap to the quadratic as the uncertainty.

Every trial of a table starts from one saved preload state of its series (cell, corner, constrained pin, edge, side state, and setup or hold, which store opposite values). A preload deck runs the series' vectors alone to 0.25 ns after the last of them, half the lead before the earliest edge of any trial, and prints the voltage of the output and of every internal net of the cell there. Each search deck then starts at that time with `.ic` on every saved node and its own edges shifted to match, and still loads the models once. A preload deck that fails or prints a missing or garbled voltage stops the run naming its series. The unseen-point gate searches from time zero. At the smallest slews at tt, the saved state moved the boundaries of one table of each deck kind by one lattice step at most, and their reference trials by 0.01 ps or 0.01 mV at most (tests/test_saved_state.py), but for the clock gate storing 0, which stands on signoff/pending in the two rows miss:saved-state. Every search deck puts 1 Tohm from each node to ground, which lets a trial next to metastability converge where it stopped with "Timestep too small" without it. Where ngspice still stops a trial's transient short of the judged window's end, the trial runs again at a 2 ps and then a 1 ps largest step, printing a `retry:` line each time, and the runner lets one such stop pass for each retry line, so a transient that no step carries through still fails its deck (tests/test_transient_retry.py). The clock source holds a corner at its 50% crossing, where the judged window opens, so that a time point lies there: a node that is still settling at that moment is judged at the moment itself, not at whichever time point follows it.

A setup deck ends 2 ns after its last edge. Every other time of a deck is the same in every search of a point: when the clock edge of a hold deck was moved earlier in the transient, its boundary moved by up to 2.5 ps. The transient's largest time step is 5 ps in every search deck, the step that the time-step study below picked: at 5 ps no boundary that it probed lay more than 0.25 ps from its value at 2 ps, while 10 ps moved a clock gate storing 0 by 1.25 ps and 50 ps a flip-flop by 5 ps (reports/constraints.md names the run).

A plain transient of sg13g2_dfrbpq_1 at tt checks one searched setup of each edge. It stores the right value at the written setup and the wrong one two bracket widths short of it (tests/test_constraint_confirm.py). `benches/constraint_search.py` runs one point both ways, in one deck from the saved preload state (its preload deck counted) and with one ngspice process a trial from time zero, and prints the ratio of CPU time and of simulator starts. With `--table` it builds one refined table from scratch twice in folders of its own, under the saved state with checks by two trials and under time zero with every check searched in full, and prints the ratio of their CPU time. With `--price --cell CELL` it searches D setup rise of the cell and of sg13g2_dfrbpq_1 with the full scan at the four corner slews of the header's grid in every side state, and writes the CPU seconds a trial of each and their ratio, from which the report prices a corner of the cell. With `--step-study STEP ...` it searches the smallest, middle and largest slews of one table of each deck kind at each corner at every step given and at 2 ps, and picks the largest step at which, and at every smaller step given, every boundary lies within 0.5 ps of its 2 ps value.

### Unseen points

`ifsense check unseen` is the accuracy gate of the setup and hold tables. tests/cases/unseen_points.toml (written by tests/cases/unseen_points.py) lists slew pairs off every grid line that refinement by midpoints, quarters and eighths can make, with a point in the last interval of both axes for every arc class (cell, constrained pin, setup or hold, rise or fall) of the flip-flops, the latch and the clock gate at every corner. At each, a direct search on the kit's SPICE file as installed, never the characteriser's netlist copy, is compared with the written table of each criterion read by the project's own interpolation, and the worst error must lie within 5% or 2 ps, whichever is larger. The gate prints `unseen points: PASS` or `FAIL`, writes build/checks/unseen_CORNER.json, and fails CI when missed. A cell without setup and hold tables is passed over only while signoff/pending lists it as `unbuilt:3:constraints:CELL` or CELL/CORNER for any corner, tables written while such a row stands fail, and the gate names each cell it passes over. A corner at which no point is judged fails the gate with its reason, because a run that judges nothing is no pass. `ifsense check unseen --draw N --seed S` scores freshly drawn points and never gates. A draw of 3 points a class with seed 20261222 on the tables of commit 9ac4f26 put one of 144 comparisons outside the bound: sg13g2_dfrbpq_1 D hold_rising fall under pass-fail at ss, slews (0.62621, 2.06786) ns, -3.29 ps in the table against -1.25 ps direct. The same draw, replayed on the grids of the tables searched again (commit f3acfba), drew that point again; a search of that point alone through the gate's own comparison gave -0.37 ps in the table against 0.50 ps direct, an error of -0.87 ps (43% of the bound), and -0.52 ps under pushout (2026-12-22, 8-core AMD EPYC). The other drawn points were not searched again.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and never edits. signoff/ifsense.toml configures it and includes the locked limits signoff/ifsense.limits.toml. Only the last line SIGNOFF PASS counts as signed off; SIGNOFF OPEN means that what failed stands on signoff/pending.

The criterion is a variable of the configuration, and CI runs the whole sign-off once for each:

    signoff run signoff/ifsense.toml -D criterion=pass-fail
    signoff run signoff/ifsense.toml -D criterion=pushout

Each corner's lib entry reads build/lib/CRITERION/CORNER/*.lib, so every run judges 15 files and the two runs judge all 30. Before that, `ifsense sample` copies every committed file of liberty/ into build/lib and rebuilds what liberty/sample names from scratch over the copies, on the committed grids and without the refinement checks. The sample names delay tables of a cell and points of setup and hold tables, never whole constraint tables:

| line of liberty/sample | rebuilds |
| --- | --- |
| `CELL CORNER` | the delay, slew and capacitance tables of that cell at that corner |
| `CELL CORNER PIN TIMING_TYPE EDGE` | one setup or hold table at the points of the header's grid (16), which needs the line of its cell and corner |
| `CELL CORNER PIN TIMING_TYPE EDGE X Y` | one more point of that table's committed grid, at constrained-pin transition X and clock transition Y in ns |

Today the sample holds the delay tables of sg13g2_dfrbpq_1 at tt, sg13g2_dlhrq_1 at ss and sg13g2_slgcp_1 at ff, and two constraint tables of sg13g2_dfrbpq_1 at tt, the tables that the planted faults touch: D setup_rising fall at its 16 header points, and D hold_rising fall at its 16 header points and 5 more. The 5 are the point at which signoff arcs judges the table and the four grid points around the unseen point (0.36703, 0.2177) ns, where the XN6 fault moves the pass-fail hold past the bound of the unseen-point gate. The header's points are searched in rounds as a full run searches them, and each further point is seeded from the cubic through the header's grid. The rest of a sampled table, and the other setup and hold tables of a sampled flip-flop, are carried unchanged from the committed files into build/constraints, and the first comment of each written file names what was carried and what was searched, so the constraint-unit fault (a fault of the writer) scales carried and searched values alike. signoff rebuilt compares each sampled file with its committed copy (1% or 0.5 ps), so signoff judges what CI has just built wherever it built anything.

CI is held under 100 core-minutes, which .ci/run counts over everything it runs and prints at its end. .ci/budget fails a run of 100 or more. It is a plain gate, and no row of signoff/pending stands for the count of a run, which depends on the machine: clean-clone runs of commit 9ac4f26 counted 40.7 core-minutes on an 8-core AMD EPYC machine (2026-12-21, 23:24 UTC) and 105.8 on the 8-core machine of the runs before it. The cost table of reports/liberty.md gives each item of the CI run that it names, and prices the same items on the slowest machine measured once all 30 files hold setup and hold.

`make test` sets IFSENSE_CACHE to the deck cache of the project it runs in. signoff builds each planted fault in a copy of the project, and the variable lets those builds read and write that one cache, keyed by deck text, so the hold-pick fault finds the sample's decks. signoff runs the fault builds side by side, so a lock on each deck's text in the cache folder lets one build run a deck while another that asks for it waits and then recalls it, and the two XN6 entries search their points once between them.

| check | what it judges here |
| --- | --- |
| liberty, logic | OpenSTA and Yosys read each file, and each cell's transistors do what its function says |
| arcs | each delay and slew table on and between grid points against ngspice (5% or 2 ps), pin capacitance as charge over swing (factor 1.35), and at one grid point of each setup and hold table that the cell works at the written value and is disturbed 30% short of it |
| reference | the median delay and slew error against the kit's tables of the corner, at most 25% |
| goals | the median constraint error of the pushout library against the kit's tables of each corner, at most 25% (signoff/ifsense-pushout.toml) |
| rebuilt | the rebuilt sample against liberty/ |
| faults | the planted faults of signoff/ifsense-pushout.toml, in the pushout run only |
| spec | the device figures of step 1 against the devices bench, at every corner |

The devices bench (benches/devices.sp) measures Vth, Vth at VDD, DIBL, S, Ion and Ioff of the same sizes inside ngspice with a 0.5 mV step and the gate swept downward, and its post script compares them with build/devices/CORNER.json. Each figure must agree within 5% at every corner. The post script also reads build/devices/CORNER.fit.json, so that the S proof (ln(10) n kT/q against S, bound 5%) and the playback deviation (bound 0.1%) are judged by spec rows at every corner too. `ifsense devices` itself stops on either past its bound, naming the device, after it has written the file.

| planted fault | patch | fails |
| --- | --- | --- |
| clock_polarity: the clock edge of the CLK-to-Q arc of sg13g2_dfrbpq_1 inverted after confirmation | tests/faults/clock_polarity.patch | signoff liberty, item sg13g2_dfrbpq_1/tt/senses |
| clock_polarity_timed_paths: the same patch and build | tests/faults/clock_polarity.patch | the timed-path check on the pushout files at tt |
| hold_least_offset: the hold pick takes the least failing offset of each log | tests/faults/hold_least_offset.patch | signoff arcs, item sg13g2_dfrbpq_1/tt/hold/CLK-D/fall |
| constraint_unit_setup and constraint_unit_hold: setup and hold written in ps under the 1 ns unit | tests/faults/constraint_unit.patch | signoff arcs, items sg13g2_dfrbpq_1/tt/setup/CLK-D/fall and sg13g2_dfrbpq_1/tt/hold/CLK-D/rise |
| xn6_length and xn6_length_rebuilt: L of XN6 of sg13g2_dfrbpq_1 doubled in the characteriser's netlist copy | tests/faults/xn6_length.patch | the unseen-point gate at tt, and signoff rebuilt |

With the constraint-unit patch, signoff arcs also fails the hold storing 0, and it passes the setup storing 1 at 191 ns, which it finds disturbed 30% short of that value. The XN6 patch has two entries because a fault names one check, so its build runs twice.

signoff arcs does not fail the inverted arc by value: it notes the falling-edge arc as one that no input sequence shows and passes. That limit of the tool stands on signoff/pending as miss:fault:clock-polarity. The timed-path check stands in, and it fails because OpenSTA finds no path launched by the rising clock edge of sg13g2_dfrbpq_1.

A fault's build rebuilds only what its patch touches, into build/lib: `make fault-build` rediscovers the cell and rebuilds its pushout Liberty, `make fault-constraints` searches the sampled points of one setup or hold table again (the hold pick finds every deck in the sample's cache), and `make fault-liberty` writes the cell's files again from build. tests/test_signoff_config.py checks that each file a fault's build writes is one the run reads, and that each table a fault searches again is a table line of the sample, searched at its sampled points.

The project's own checks run in CI beside signoff:

| check | bound |
| --- | --- |
| timed paths of tests/cases/timed_paths.v: OpenSTA arrival with the written Liberty and the project's SPEF against an ngspice transient of the same transistor path, at each corner | worst error 10% |
| OpenSTA reads the SPEF and the SDF that it wrote for that design | no error or warning |
| Yosys dfflibmap and clockgate map tests/cases/mapping.v with the five files of each criterion and corner, and again without sg13g2_dfrbpq_1 so that sg13g2_dfrbp_2 is placed | no flip-flop, latch or enable left unmapped, a register placed on a library cell, and sg13g2_dfrbp_2 placed in the second run (a design without a register is refused) |
| unseen points: the written setup and hold tables against direct searches on the kit's netlist at the slew pairs of tests/cases/unseen_points.toml | worst error 5% or 2 ps, whichever is larger, for every arc class |
| OpenSTA reads the three corners of each criterion together and reports each | no error or warning |

Every timing group with a `when` also carries `sdf_cond`, the same condition as SDF writes it (`when : "SCD&!D"` gets `sdf_cond : "SCD == 1'b1 && D == 1'b0"`), because OpenSTA's write_sdf takes COND from sdf_cond alone. OpenSTA 3.1 puts the sdf_cond of a setup or hold group on both ports of the check, so sdf_cond_start and sdf_cond_end are not written. Its read_sdf annotates an IOPATH without COND to every conditional arc of the same pins without a warning, so the SDF read-back of the timed-path check also counts the conditions. Each instance must have as many COND entries in the SDF as its cell has timing groups with a `when`, one for each related pin, among the types that write_sdf writes (combinational, three_state_enable, clock edge, clear, preset, setup, hold, recovery and removal). A check that OpenSTA writes once for each data edge counts once. Any other count fails the check, and so does an SDF that is missing or cannot be read.

`ifsense check corners --criterion K` reads a library the way a timing engineer does, with all three corners in one OpenSTA session. It runs `define_corners tt ss ff` and `read_liberty -corner C` for every file of build/lib/CRITERION/CORNER (or of `--lib-dir`), which are the files that signoff reads. It then reads the timed-path design with its SPEF and the port constraints of the timed-path check, and runs `report_checks` for the worst min and max path at each corner. OpenSTA links each cell to its cell at the first corner. Where the files of a cell hold different timing groups at two corners, it prints Warning 1111 for each and times the arc with the first corner's table, or drops it when the first corner lacks it. The check fails on any warning or error from OpenSTA, on a missing file, on a corner whose cells differ from another corner's, on a nominal voltage or temperature that is not the corner's, and when the report of a corner is missing or cannot be read. It prints the files it read and the worst slack of each corner, keeps the OpenSTA output in build/checks/corners_CRITERION.log, and ends with `corners CRITERION: PASS` or `FAIL`.

signoff/pending is the one list of what is not met: every part of the specification not built yet and every measured miss. CI prints it. A missed accuracy gate (kit median, unseen points, timed paths) is never parked there, and `ifsense pending --check` fails if one is, or if an unbuilt row names a gate whose part exists.

## Layout

| path | contents |
| --- | --- |
| ifsense/ | the package: kit.py, cli.py, pending.py, spice/ (templates, runner, pool), devices/ (extraction, fit, playback), netlist/ (reader, stages, loops, switch-level simulation), arcs/ (roles, Boolean functions, state groups, arcs, confirmation runs, comparison), timing/ (stimulus, delay and capacitance decks, search_deck.py (one setup or hold search), search.py (trial logs and the pick), constraint_tables.py (the setup and hold tables of a cell and their refinement), tables, refinement), liberty/ (header, reader, writer), sample.py (the committed sample), checks/ (timed paths, SPEF, Yosys mapping, corners) |
| tcl/ | the OpenSTA scripts of the timed paths, the SDF read-back and the corners check |
| liberty/ | the committed Liberty, liberty/CRITERION/CORNER/CELL.lib (generated, with the command that made them), and the sample list |
| benches/ | the signoff bench deck and its post script |
| signoff/ | ifsense.toml, the locked ifsense.limits.toml, the fault includes of each criterion, pending |
| reports/ | short committed reports, each naming the run that made it |
| doc/ | design_review.rst |
| tests/ | unit tests; cases/ holds inputs the project writes, fixtures/ files taken from elsewhere, faults/ the planted-fault patches |
| .ci/run | the CI script; it runs `make test`, prints signoff/pending and fails a run of 100 core-minutes or more with .ci/budget |
