Design review table
===================

The ifsense architecture was examined once for failures in ordinary operation,
at limits and errors, and in budgets. That pass gave the findings R1 to R12 of
*Design review of the architecture*, and every fix is already part of the
architecture. This table repeats each finding in the project's terms and tells
you which test or run covers it here. Where the part is not built yet, the
table names the step of the architecture that will add the test, and the part
stands on the pending list (signoff/pending) until then.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Grouping by channel connection puts the transmission gates of
       sg13g2_dfrbpq_1 (XN4/XP4, XN9/XP9) inside large stages. No stage is then a
       transmission gate, only one storage loop is found, and the flip-flop is
       read as a latch.
     - high
     - Pass devices are taken out as transmission gates before grouping. Each
       stage is evaluated once for every output net, and a net with two clocked
       drivers is a clocked multiplexer.
     - tests/test_stages.py::test_dfrbpq_1_gives_eleven_stages and
       ::test_dfrbpq_1_gives_two_loops on sg13g2_dfrbpq_1, and
       ::test_kit_cell_loops on the other four cells, all on copies of the
       kit's netlists.
   * - R2
     - RESET_B of sg13g2_sdfbbp_1 reaches the loops only through an inverter,
       so it matches no role and the clear is lost. Every reset pin reaches both
       supplies, so the supply cannot give the active level. RESET_B of
       sg13g2_dfrbpq_1 matches both the data and the clear rule, and GATE and SCE
       of sg13g2_slgcp_1 are symmetric.
     - high
     - Inputs are followed through single-input stages with their inversions
       counted. The active level comes from switch-level forcing of the loop
       node, the role rules apply in a fixed order, and the GATE and SCE tie is
       broken by pin name and printed.
     - tests/test_roles.py::test_sdfbbp_1_reset_acts_through_resetbb,
       ::test_flip_flop_with_reset (RESET_B of sg13g2_dfrbpq_1 is a clear, not
       data), ::test_slgcp_1_clock_gate (the printed tie), and the cases
       ::test_buffered_reset_reaches_the_loops_only_through_rb,
       ::test_reset_in_data_path_is_not_data and
       ::test_symmetric_enables_are_split_by_name_order. `ifsense discover`
       confirms every role of the five cells in ngspice in CI.
   * - R3
     - The pushout criterion has no clock-launched edge for sg13g2_dlhrq_1 (Q
       follows D while the latch is transparent) or for clock-gate arcs that
       store 0, and a runt GCLK pulse passes a pushout trial on its first
       crossing.
     - high
     - Pushout is defined for each kind of arc (clock-to-output delay, D-to-Q
       delay while transparent, or peak excursion within p of the swing). A
       pushout trial must also pass the pass-fail criterion, and its delay is
       taken at the last crossing.
     - Step 3 (setup, hold and Liberty) will add tests of the criterion
       functions with a runt pulse and a negative reference delay, and the
       dlhrq_1 tables in CI. The slgcp_1 tables are signed off at release.
   * - R4
     - A planted hold fault inside the deck's search loop either bisects an
       interval that fails everywhere, so the build crashes and nothing is
       caught, or converges to the same hold.
     - medium
     - The deck only prints its trial log. Python validates the log and writes
       the greatest failing offset plus the bracket width. The fault patches
       that pick, so the build completes and writes a hold far below the true
       one.
     - The [[fault]] hold_least_offset of signoff/ifsense-pushout.toml fails
       signoff arcs on sg13g2_dfrbpq_1/tt/hold/CLK-D/fall in the pushout run of
       CI. A seeded search has no scan, so its log also holds an anchor trial
       0.3 ns below its windows, which must fail, and the least failing offset
       lies that far below the boundary. tests/test_search.py tests the pick
       with unequal offsets in both orders.
   * - R5
     - S is taken over the two decades below the current at Vth, partly in
       moderate inversion, while an n fitted over the whole sub-threshold range
       follows the deeper slope. ln(10) n kT/q then lies 10 to 16% below S,
       against a 5% bound.
     - medium
     - The sub-threshold segment is fitted over the same two decades as S. The
       n of a whole-range fit is reported beside it.
     - The signoff spec row s_proof (devices.s_proof_err_pct, bound 5%) for
       the 11 sizes at tt, ss and ff, and the hand calculation in
       tests/test_model.py::test_slope_at_25_c_rounds_to_76_9. In the run that
       reports/devices.md names, the worst S proof error is under 2%, while
       ln(10) n kT/q with the whole-range n lies 7 to 24% below S.
   * - R6
     - Every failing trial of a search deck prints a failed measure, so a
       runner that raises on any failed measure rejects every setup and hold
       deck.
     - high
     - Each template declares the measures that may fail, and only those are
       accepted. The outcome of a trial comes from a sentinel that is set before
       each run, so a value left over from an earlier run is never read.
     - tests/test_runner.py::test_declared_failed_measure_is_accepted,
       ::test_undeclared_failed_measure_raises and
       ::test_stale_vector_is_never_read.
   * - R7
     - A 20 mV series source moves a constraint by about 0.1 to 1.6 ps, close
       to or under the 0.25 ps search resolution. The sensitivities come out
       quantised and most devices tie at zero.
     - high
     - Drift decks search to 0.01 ps with reltol 1e-4, seeded near the nominal
       result. A device under four resolution steps is listed as below
       resolution, and the device with the largest difference is run again at
       half the step.
     - Step 4 (drift sensitivity) will add the drift run on sg13g2_dfrbpq_1 at
       tt with the half-step check. S2 below adds a hand check of the sign and
       scale.
   * - R8
     - On a 2-core machine the first CI plan needed about 127 core-minutes
       against the 120 that fit in 60 minutes.
     - high
     - CI characterises only sg13g2_dfrbpq_1 and sg13g2_dlhrq_1 at tt and signs
       off what it built. A fault rebuilds only the cell, corner and table it
       touches. .ci/run reports its own core-minutes, held under 100.
     - The plan changed with S3 and V1 below: CI signs off all 30 committed
       files and rebuilds the sample of liberty/sample. .ci/run prints the
       core-minutes of each run, make test appends each item's cost to
       build/ci-cost.txt, and reports/liberty.md gives the table of a CI run.
       The CI run of commit ca8afa2 counted 37.5 core-minutes on 8 cores.
       No run on a 2-core machine was made, because this machine has 8 cores.
   * - R9
     - The 4x4 constraint grid misses 5% or 2 ps between points. For
       sg13g2_dfrbpq_1 setup fall at the smallest data slew, interpolation errs
       by 7.6 and 10 ps at mid-interval, and about 300 of 768 interval midpoints
       miss at each corner.
     - high
     - The grid is refined where the midpoint check misses, with the original
       points kept. Every budget is priced with about 55 points per table, and
       seeded scans cut the trials per point.
     - The constraint grids are refined at every interval midpoint and cell
       centre (ifsense/timing/constraint_tables.py), and `ifsense check unseen` runs
       in CI. The refined grids of sg13g2_dfrbpq_1 hold 6 to 14 points an axis,
       63 to 182 points a table rather than 55, and reports/constraints.md gives
       the grid, the added points and the searches of every table.
   * - R10
     - The drift study had no budget. 156 devices give about 2200 decks per
       corner, more than the whole library.
     - medium
     - Drift runs at tt unless a corner is named, with a budget line of about 8
       core-hours and corrected device counts.
     - Step 4 will add the drift report for the five cells at tt, naming the
       run that made it.
   * - R11
     - Trials at the largest slews simulate 6 to 7 ns rather than the 3.2 ns
       that was timed, so every estimate priced at 0.5 s a trial was 20 to 30%
       low.
     - medium
     - Each trial is priced from its own simulated length (0.225 s plus
       0.86 ms for every 10 ps).
     - The delay decks are priced in reports/liberty.md from the CI cost
       table. reports/constraints.md gives the simulated time and the CPU
       time of every constraint trial measured on the ngspice processes, table
       by table.
   * - R12
     - The kit's constraint tables were read along the wrong axis, which
       predicted a constraint median far above 25%. At the smallest slews the
       kit gives 112.5 ps setup and -58.7 ps hold against about 91 and -57 ps
       from a pass-fail bisection.
     - medium
     - A signoff goal bounds kit_median_error_CORNER_constraints_pct of the
       pushout library at 25%, added with the constraints.
     - signoff/ifsense-pushout.toml bounds the figure at 25% at tt, ss and
       ff, and the pushout run of CI judges it. reports/constraints.md gives the
       figures of that run.

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification raised five more cases. No
simulation was run for them, because none of the parts they concern is built
yet. Each case that holds for the plan stands on the pending list under the key
given, and its reason carries the rule that the part must keep.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - case
     - state
   * - S1
     - A clock gate whose GATE falls just before CLK rises lets GCLK start to
       rise before the latch settles at 0. The pass-fail criterion only asks that
       the output settles before the next edge, so a setup or hold can be written
       at which GCLK still carries a pulse that clocks downstream flip-flops.
     - Fixed in the search deck; the clock gate's tables are not searched
       yet (unbuilt:3:constraints:sg13g2_slgcp_1). The trial holds CLK high
       to the end of its transient, which is the CLK-high phase. A gate
       storing 0 passes only if GCLK stays within 10% of ground from the
       start of the clock's rise to the end, and a gate storing 1 only if
       GCLK rises through 90% of the rail after the clock's 50% crossing and
       never falls back through 90% or 10% (the judges gate-zero and gate-one
       of constraint_judge.sp). tests/test_judges.py runs the deck's own
       macro in ngspice on synthetic GCLK waveforms: a runt pulse, a pulse
       while the clock rises and a pulse late in the phase while storing 0,
       a pulse that falls back, one that dips and rises again, a runt, and a
       runt before a full rise while storing 1, and a clean pass of each. A
       second reading of the first form of gate-one found that it passed a
       runt before a full rise and that it measured the lowest GCLK from the
       90% crossing as ngspice printed it, six digits, which could open the
       window a few femtoseconds early and fail a clean rise; both have a
       test that fails on that form. tests/test_judge_confirm.py finds
       a plain transient of the kit's sg13g2_slgcp_1 passing at the searched
       GATE setup of each stored value and failing two brackets short.
   * - S2
     - If the central difference is divided by the step instead of twice the
       step, or the sign of every pMOS sensitivity is swapped, the half-step
       run repeats the same error and agrees within 10%.
     - Holds for the plan. Not built yet, listed as unbuilt:4:drift:hand-check.
       For one nMOS and one pMOS device the reported signed sensitivity must
       match two separately run bisections divided by the full threshold span
       between them, in sign and within 10%.
   * - S3
     - CI rebuilds and signs off two cells at tt, so a stale or wrong ss or ff
       Liberty of another cell is never judged there and CI stays green.
     - Fixed. Every corner's lib entry in signoff/ifsense.toml reads
       build/lib/CRITERION/CORNER/\*.lib, CI copies all 30 committed files there
       (ifsense sample) and runs the whole sign-off once for each criterion.
       tests/test_signoff_config.py::test_every_corner_reads_the_five_cells_of_its_criterion
       checks the lib entries, and the signoff reports of the CI run list the
       arcs items of every cell at every corner (reports/liberty.md).
   * - S4
     - Refinement checks only the midpoint of each axis interval. For a
       constraint that bends like the square root of slew along both axes, the
       two errors add at the centre of a grid cell and can reach twice the bound
       while both midpoints pass.
     - Fixed. The delay and slew tables and the constraint tables are refined
       at every interval midpoint and every cell centre
       (tests/test_timing.py::test_a_point_is_added_where_a_cell_centre_misses_and_the_midpoints_do_not
       for the shared candidates and additions, and the constraint run of
       sg13g2_dfrbpq_1 that reports/constraints.md names, whose check rounds
       searched the centres beside the midpoints).
   * - S5
     - A pin capacitance written at twice its value (charge of both edges over
       one swing) would pass every check.
     - Wrong. signoff arcs measures the capacitance of every input pin as
       charge over swing and allows only a factor of 1.35, so a doubled value
       fails, provided [models] differs never names capacitance, which
       signoff/ifsense.toml does not. The capacitance is measured as the
       charge of one edge over VDD (ifsense/timing/capacitance.py), and the
       capacitance items of signoff arcs pass on every file in CI.

Cases from the review of the revised plan
-----------------------------------------

The revised plan was read once more for faults at limits, errors and budgets.
These rows concern the delay part and the sign-off of the written files.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - case
     - state
   * - V1
     - Signoff on 30 files, a sample for the XN6 fault, that fault's build in
       both runs and the rest come to about 135 core-minutes against 100, and
       checking every midpoint and centre of a refined grid costs
       (2n-1)(2m-1) runs, not 55.
     - Holds, and the budget is not met. The sample is characterised on the
       committed grid without the refinement checks, the faults run in the
       pushout run only, and make test times each item into
       build/ci-cost.txt, from which reports/liberty.md and
       reports/constraints.md price CI. In the characterisation run that
       reports/constraints.md names, a seeded search took 4.2 to 5.3
       bisection trials a criterion on average and 10.5 to 12.5 trials in all
       with its reference and anchor, and a refined table of sg13g2_dfrbpq_1
       cost 23 to 71 CPU minutes. The refined grids hold 6 to 14 points an
       axis, far denser than 7 by 8, so the sample's constraint part (427
       searches) and the XN6 fault (121) brought CI to about 115
       core-minutes. Row W1 below gives the repair that brought CI back
       under 100, and .ci/run still fails a run of 100 core-minutes or more
       unless signoff/pending holds miss:ci-budget:core-minutes.
   * - V2
     - signoff reads liberty/ while a fault's build rewrites build/lib, so the
       clock-polarity fault changes nothing that signoff reads and is reported
       as not caught.
     - Fixed. The lib entries read build/lib, ifsense sample copies liberty/
       there first, and signoff rebuilt compares the sample with liberty/.
       tests/test_signoff_config.py::test_each_fault_build_writes_a_file_that_the_pushout_run_judges
       reads the fault's build from make's dry run and checks that the file
       it writes matches the pushout run's lib entries and lies in the
       sample.
   * - V3
     - A fault in the hold pick seeds the neighbouring bisections from a wrong
       value, so the build stops instead of writing a wrong hold.
     - Fixed. Seeds, windows and refinement read search.boundary and never
       search.pick. tests/test_pick_apart.py runs the whole characterisation of
       sg13g2_dfrbpq_1 at tt on an emulated simulator with the real and with
       the faulty pick and finds every deck text equal and the hold tables
       lower. An earlier form of the refinement compared the picks, and that
       test found the faulty pick adding grid points.
   * - V4
     - For clock-gate arcs that store 0, pass-fail and pushout test the same
       GCLK excursion.
     - Fixed in the search deck. Pushout of a gate storing 0 judges the
       stored enable node that discovery finds (int_GATE of sg13g2_slgcp_1),
       which must lie within p of the level that it holds for 0 from the
       clock's 50% crossing to the end of the CLK-high phase; the level comes
       from the switch-level run of the trial's sequence.
       tests/test_judges.py::test_gclk_at_8_percent_and_the_stored_node_at_30_percent_pass_pass_fail_and_fail_pushout
       decides that trial in the deck's macro, and the node just inside and
       just past p passes and fails. A search of GATE setup storing 0 at the
       smallest slews at tt (a probe in this checkout, not committed) gave
       92.5 ps under pass-fail and 175.75 ps under pushout.
   * - V5
     - The constraint median goal came a step after the flip-flop constraint
       tables.
     - Fixed. The goal lands with the tables of sg13g2_dfrbpq_1 at every
       corner (signoff/ifsense-pushout.toml).
   * - names
     - OpenSTA warns when two single-cell files carry the same library name.
     - Fixed. Each file is named ifsense_CRITERION_CORNER_CELL
       (ifsense/liberty/writer.py::library_name), and signoff liberty passes
       on the 15 files of each run in CI.

Cases from the review after the first constraint tables
-------------------------------------------------------

After the flip-flop constraints landed, the plan was read once more for faults at
limits, errors, mode changes and budgets, beside the cost of the first refined
tables. The first row is the change that review asked for in the search itself.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - case
     - state
   * - search
     - Each trial of a search deck set its offset with `alterparam` and
       `reset`, and `reset` parses the whole deck again, model cards included,
       so a search loaded the models once a trial, against the specification's
       one model load a search, at a third of its CPU time. Refinement searched
       every interval midpoint and cell centre, (2n-1)(2m-1) searches for a
       final n by m grid, 253 to 675 a table.
     - Fixed. A trial moves the constrained pin's edge by altering the PWL
       vector of its source, and the deck holds no `reset` or `alterparam` and
       one `.lib` line (tests/test_search_deck.py, which also runs four
       trials of the search deck in decks of their own and finds every outcome
       and delay equal to the printed digits). Refinement adds lines where a
       cubic through the grid predicts the error of linear interpolation past
       half the bound, and then searches every cell centre and edge midpoint
       (tests/test_refine.py: a predicted error just inside and just past half
       the bound, a saddle that the centres cannot see, a kink that the
       prediction cannot see, and a missing or garbled result). In the run that
       reports/constraints.md names, the 16 tables took 175 to 496 searches
       (each within 2nm + 2(n + m)) and 11.8 to 37.6 CPU minutes, against 221
       to 675 searches and 23.0 to 71.3 CPU minutes before. The grids grew,
       because a prediction past half the bound adds more lines than a direct
       miss of the whole bound did. The mean trials of a seeded search is 10.38,
       above the 10 asked for, and stands on signoff/pending as
       miss:search:mean-trials.
   * - W1
     - CI of commit 8e37197 used 140 core-minutes. The deck repair alone would
       leave about 106, refinement saves nothing in CI, which never refines, and
       at release the sample's latch and clock gate at ss and ff and the unseen
       points of every arc class would bring CI to about 170 to 250.
     - Fixed. liberty/sample names tables: the delay tables of one cell of
       each kind and D hold_rising fall of sg13g2_dfrbpq_1 at tt, the one
       constraint table that the planted faults search again, while the other
       setup and hold tables of the cell are carried from the committed files
       (tests/test_sample.py). make test sets IFSENSE_CACHE, so the two XN6
       entries share the decks of one search, with a lock on each deck's text
       because signoff builds them side by side (tests/test_cache.py). The CI
       run of commit 3429e38 on a clean clone used 76.8 core-minutes, against
       96.3 in the CI run of commit de6f6d7, before the lock, whose two XN6
       builds each searched the table. The cost table of reports/liberty.md
       prices the same items at release at 114.2 core-minutes, over 100, which
       stands on signoff/pending as miss:ci-budget:release: the refined grids
       hold 159 points a table on average, so one latch and one clock-gate
       table add 22.7 CPU minutes to the sample, and the unseen points of every
       arc class take 18.8. Since the delay step of row step below, CI
       runs on the same decks counted 96.5 to 105.2 core-minutes on one
       machine, and the sample and the budget gate changed again (row Y3).
   * - W2
     - The tt files of sg13g2_dfrbp_2 hold setup and hold groups that its ss
       and ff files lack, so a multi-corner read of the library drops them.
     - Fixed. The when split of each delay table is decided once over the
       three corners: two side states share a timing group only where they
       share one at every corner (tests/test_writer.py: a split that one corner
       needs, with the corners in both orders, is written at every corner; a
       delay arc measured at two corners is written at none). A cell's setup
       and hold are written at all three corners or at none, so a pending row
       of any corner withdraws them from every file (tests/test_writer.py,
       tests/test_unseen.py, where tables written while such a row stands
       fail). `ifsense check corners` reads the three corners of a criterion
       with define_corners and read_liberty -corner in one OpenSTA session and
       runs report_checks at each, failing on any warning
       (tests/test_corners.py: a file that lacks a hold group fails on Warning
       1111, and a missing or garbled file fails). The committed files were
       written again from delay tables measured at every corner on their
       committed grids on 2026-12-21 (the run that reports/liberty.md names):
       each cell now holds the same timing groups at tt, ss and ff.
       sg13g2_sdfbbp_1 held 12, 13 and 10; it held 13 at every corner in the
       files of commit c86fb3e and holds 19, 13 of them with a when, since
       the release arcs of commit 9cc683b. `ifsense check corners` passed
       under both criteria on the files of both commits, in this checkout and
       in the CI run of commit c86fb3e. sg13g2_dfrbp_2, whose setup and hold
       existed at tt only, gained its ss and ff tables in the same session,
       and all 24 tables of the two flip-flops were searched again in one run
       with the saved preload state (reports/constraints.md).
   * - W3
     - The CI sample and every fault build rebuild one cell at one corner, where
       a split of timing groups decided over three corners cannot be made.
     - Fixed. `ifsense liberty --committed CRITERION`, which the sample and
       every fault build use, writes the timing groups of the committed file of
       the corner, each committed when read back onto the side states
       (tests/test_writer.py: a rebuild writes a committed split that its own
       corner would not make, and no split that the committed file lacks; a
       committed when that names another pin, covers a state twice or does not
       parse fails). Without --committed the split is decided from the tables
       of every corner in build, and a missing corner fails.
   * - W4
     - OpenSTA's write_sdf takes COND only from sdf_cond, which the committed
       files lack.
     - Fixed. Every timing group with a when carries its sdf_cond in SDF
       syntax, derived from the when alone and so equal at every corner, on
       delay arcs and checks alike; OpenSTA copies sdf_cond of a check to both
       its ports, and its SDF reader ends a check's COND at the first
       parenthesis, so a sum of products is written without parentheses
       (tests/test_logic.py). The SDF read-back counts the COND entries of
       each instance against the conditional timing groups of its cell
       (tests/test_paths.py: a Liberty without sdf_cond passes the read-back
       but fails the count, and unequal counts fail in both directions).
   * - W5
     - Rows for differences from the shipped arc list can never go, so no
       release can be cut.
     - Fixed. The edge sweep shows the arcs that the transistors have and
       the kit lacks (row sweep below), so the miss:discovery rows of
       sg13g2_dlhrq_1 and sg13g2_sdfbbp_1 name only the release arcs, with
       their ngspice figures. A state group whose next state agrees on every
       assignment is printed as a difference of form with what Yosys
       read_liberty does on both forms, and needs no row
       (tests/test_compare.py, with a pair that disagrees on one assignment
       still needing one); in the comparison run of commit e68e5f3 the latch
       group of sg13g2_slgcp_1 is one, since Yosys reads it and stops on the
       kit's statetable. Where the kit's arc form is as correct, discovery
       now writes it: a constraint arc has no when, its side states being
       those in which the pin decides the stored value, and a flip-flop with
       a scan select gets its clock arcs again when the select is active,
       with their own side states, confirmation and measured tables
       (tests/test_arcs.py; OpenSTA reads them in
       tests/test_liberty_cell.py). The comparison on the arcs of commit
       affb425 leaves only the release arcs, the step-5 arcs and the
       difference of form of sg13g2_slgcp_1.
   * - sweep
     - Discovery emitted arcs by role rules and confirmed each, but nothing
       showed that no arc was missing: signoff liberty noted an arc from
       RESET_B rising to Q rising on sg13g2_dlhrq_1 that discovery did not
       emit.
     - Fixed. `ifsense discover --sweep` tries every single-pin edge from
       every reachable state at switch level, judges each output move in
       ngspice at tt and fails on a confirmed move that no arc covers and no
       pending row names (tests/test_sweep.py: a latch with an active-low
       clear moves its output on release only while open, a flip-flop's
       release moves nothing, a glitch that ngspice does not confirm needs no
       arc in either order of the visits, an uncovered move fails without its
       row, and a garbled netlist or a missing cell fails on one line). It
       found three moves: the clear of sg13g2_dlhrq_1 released while the latch
       is open and D is high, and the preset of sg13g2_sdfbbp_1 released while
       the clear stays asserted, on Q and on Q_N. Discovery now emits such
       release arcs, as clear or preset arcs with a when
       (tests/test_arcs.py), the delay stage measures them, and a rebuild of
       one corner takes the grid of an arc with a when of its own from its
       own group (tests/test_committed_grid.py). CI runs the sweep on the five
       cells.
   * - step
     - Every delay deck ran its transients with a largest step of 50 ps. In
       a local signoff run of --only liberty,arcs on the files with the scan
       clock arcs of sg13g2_sdfbbp_1 (characterised on commit affb425 in this
       checkout), the slew of Q_N from CLK when SCE at ss
       (1.263 ns input slew, 1 fF) read 42.24 ps in the table against 39.89 ps
       in signoff's ngspice, 2.35 ps apart against the bound of 5% or 2 ps.
       The same deck gave 42.25 ps at a 50 ps step and 39.66 ps at 2 ps, so
       fast light-load slews of the tables were biased high by up to that
       much, where the earlier signoff runs had passed.
     - Fixed. Each load's transient takes its own largest step, 5 ps up to
       10 fF and above that 50 ps (20 ps since row interval), and ends once
       its output has settled
       (tests/test_delay_step.py: a load just inside and just past the
       limit, the steps and ends of a deck's transients, and the slew and
       delay of that point at 1 fF and 23.4 fF against a second simulation at
       1 ps, within 1%, where the 50 ps step was 6.5% high at 1 fF). Every
       committed file was written again from tables measured with the new
       steps. Against the tables of the 50 ps step, the tt tables of that run
       moved by up to 4.63 ps in slew (sg13g2_sdfbbp_1 Q_N from SET_B, 2.196 ns
       input slew and 1 fF, 74.60 ps to 69.98 ps) and 4.03 ps in delay
       (sg13g2_dfrbpq_1 Q from RESET_B, 2.507 ns and 1 fF, 713.62 ps to
       717.66 ps), both at the lightest load.
   * - stop
     - ngspice ended one trial of a search deck of sg13g2_sdfbbp_1 at tt (D
       hold rise at 1.8852 and 2.5074 ns) with "Timestep too small" at the
       transient's own stop time, 20.3435 ns. The runner failed the deck as
       not converged, the search ran it wide and with the full scan, which
       hit the same stop time, and the run stopped.
     - Fixed. The runner lets that one message pass where the time that it
       prints equals a stop time of the deck's tran lines to the six digits
       that ngspice prints, and fails it at any other time
       (tests/test_runner.py: at the stop, 0.1 ps before and after it, a
       garbled time and a deck without a tran line). The deck gave the same
       32 outcomes and delays with its stop 10.5 ps earlier, where ngspice
       printed no such message (probe on commit b347242), and the search
       went past the point on commit 44be814. Where the stop came in the
       deck's last transient, ngspice also printed "tran simulation(s)
       aborted" and its batch-mode "no simulations run!" lines and exited
       with status 1, which stopped the search of sg13g2_dfrbpq_1 D hold
       rise at tt (1.263 and 2.5074 ns) at every stage on the 5 ps step. The
       runner now reads past exactly those lines after a stop at the stop
       time, and takes status 1 only where that stop is the log's one
       non-convergence (tests/test_runner.py, with a stand-in ngspice that
       exits 1 and 2).
   * - latch
     - Next to the offset where sg13g2_dlhrq_1 loses the value that it holds,
       its hold outcomes at ss are not monotone on the 0.25 ps lattice. With
       the 50 ps largest step of the flip-flops, pass-fail of D hold fall at
       slews 0.17415 and 0.60969 ns held at 44.0 and 44.5 ps and failed at
       44.25 ps. With a 25 ps step that point is monotone, and the waveforms
       at 25, 20 and 10 ps are the same, but pushout of D hold fall at 1.263
       and 0.0186 ns is not: the lowest Q after the gate closed was 0.9983,
       0.9430, 0.9868 and 1.0065 V at -311.75, -311.5, -311.25 and -311.0 ps,
       against the 0.972 V that p allows, while -312.0 ps loses the 1.
     - Holds. A latch's decks step at most 25 ps (search_deck.LATCH_STEP,
       tests/test_judges.py), the search stops at such a point with the
       point named, as the specification asks, and the latch's tables are
       written at no corner (unbuilt:3:constraints:sg13g2_dlhrq_1, which
       names the runs). The band rule of row Y1 settles both points: with
       it the searches of every corner ran through, and the pushout of D
       hold fall at 1.263 and 0.0186 ns at ss is written at -311.25 ps from
       a band of one step (reports/constraints_dlhrq_1.md).


Cases from the review of the saved preload state and the two-trial checks
-------------------------------------------------------------------------

The plan was read again once the throughput repair of the search was planned:
every trial from one saved preload state, refinement checks by two trials, a
rule for a log that is not monotone close to the boundary, and CI priced at
release. Rows Y2 and Y4 come with the drift study, which stands on the pending
list until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - failing case
     - covered by
   * - Y1
     - A band of 2 ps was accepted at first. A latch hold under 40 ps with
       passes inside its band lets a check pass an interpolation that misses,
       and a CI rebuild whose bisection lands elsewhere in the band moves the
       written value by up to 2 ps against the 0.5 ps of signoff rebuilt.
     - Fixed. A band is accepted only where every pass at or below the
       greatest failing trial lies within two lattice steps (0.5 ps) of it.
       A band deck on the same timing then runs every lattice offset from the
       lowest such pass to four steps above that trial, its trials replace
       the log's at the same offsets, and the written value is the greatest
       failing trial plus one step (tests/test_search.py: a monotone log is
       unchanged, a pocket of passes is accepted in both orders of its
       trials, a band of two steps is accepted and one of three fails, a band
       swept short of four steps above is not accepted;
       tests/test_constraints.py: two bisections that visit different trials
       of one band write the same value after the sweep, a sweep that misses
       an offset fails, and a sweep that finds a wider band runs again wide;
       tests/test_search_deck.py: the band deck runs every count on the
       search's timing). Each search keeps its band in build/constraints, and
       reports/constraints.md lists every banded search. A refinement check
       in a grid cell with a banded corner point is a full search, never a
       check by two trials (tests/test_refine.py).
   * - Y3
     - Priced at release, CI comes to about 48 core-minutes on one machine and
       about 110 on another, which counts the same decks 2.3 times higher. A
       pending row for the core-minutes of a run made CI red on the fast
       machine (40.7 in a clean-clone run of commit 9ac4f26 on an 8-core AMD
       EPYC machine) and was needed on the slow one (105.8 for the same
       commit). The cut order named
       trials per bisection, which are at their floor of 10 for a 4 ps window
       on the lattice.
     - Fixed. .ci/budget fails a run of 100 core-minutes or more and reads no
       pending row (tests/test_ci_budget.py: 99.9 passes, 100.0 fails, a
       missing or garbled times file fails, and a list with or without a
       budget row gives the same verdict), and ``ifsense pending --check``
       fails a row miss:ci-budget:core-minutes (tests/test_pending.py). The
       sample names points of constraint tables (row Y5). The cost table of
       reports/liberty.md prices every item at release on the slowest machine
       measured: each item of the CI run times the ratio of the seconds a
       trial of the sample's decks took on that machine to those of the run,
       and every search that joins at release at the slowest seconds a trial
       measured on any machine (tests/test_report.py, with both figures in
       both orders and a hand count of each item). Where that price passes
       100, miss:ci-budget:release stands with it and the report names the
       next cut: the unseen gate's searches from the saved preload state, then
       the sample, never the trials per bisection, the files that signoff
       judges or the arc classes of the accuracy gates.
   * - Y5
     - The CI sample held one flip-flop table, so the saved-state start of the
       latch's two measures and of the clock gate storing 0 and storing 1
       would never be rebuilt in CI. The series key named no constraint kind,
       while setup and hold on one edge store opposite values.
     - Built in part. liberty/sample names the header grid's points of a table
       and further points of its committed grid, and the rest of the table is
       carried from the committed file (tests/test_sample.py: a point off the
       grid, a table that the committed file lacks, a garbled or repeated
       point and a point without its table line fail;
       tests/test_constraints.py: the written table holds the picks at the
       searched points and the carried values elsewhere, on a grid whose
       points all differ). Today it names D setup_rising fall of
       sg13g2_dfrbpq_1 at tt at its 16 header points and D hold_rising fall
       at its 16 and 5 more, chosen where the planted faults are judged, and
       every fault is caught on it in the CI run that reports/liberty.md
       names. The latch setup, the latch hold and the clock gate storing 0
       and storing 1 join the sample with their tables
       (unbuilt:3:constraints:sg13g2_dlhrq_1 and sg13g2_slgcp_1). The saved
       preload state is keyed by the preload deck's own text, which holds the
       series' vectors, so setup and hold on one edge, which store opposite
       values, get preload decks of their own
       (tests/test_saved_state.py).
   * - start
     - Every trial of a search ran its series' preload vectors again from
       time zero. In a probe in this checkout on 2026-12-22 (8 cores, AMD
       EPYC), 12 full-scan searches of sg13g2_dfrbpq_1 at tt took 0.201 CPU
       seconds a trial from time zero and 0.111 from the saved state, 384
       trials each way.
     - Built. A preload deck of each series saves the voltage of the output
       and every internal net 0.25 ns after the last preload vector, and
       every search, band and check deck of the series starts there with
       ``.ic`` on those nodes (tests/test_saved_state.py: the boundary of one
       table of each deck kind within one lattice step of the search from
       time zero, and its reference trial within 0.1 ps or 1 mV; a preload
       with a missing or garbled voltage fails). At the smallest slews at tt
       and the 5 ps step the two starts differ by more than that only for
       the clock gate storing 0, both on the pending list: its pushout
       boundary moved by two lattice steps, as the excursion of its stored
       enable node falls by about 6 mV a half picosecond there, and a trial
       5 ps past its pass-fail boundary by 1.05 mV. The unseen-point gate
       keeps its searches from time zero.
   * - window
     - The window that a trial is judged over opens at the clock's 50%
       crossing, where no time point had to lie. The peak excursion of the
       stored enable node of a clock gate storing 0, still settling there,
       was the first time point after the crossing, and it jumped by about
       50 mV from one 0.5 ps offset to the next at every largest step from
       50 ps to 2 ps, so the pushout boundary wandered over 5 ps (probe of
       sg13g2_slgcp_1 at the smallest slews at tt, 2026-12-22).
     - Fixed. The clock source holds a corner at its 50% crossing, so a time
       point lies on the window's start, and the same probe falls smoothly
       by about 6 mV a half picosecond.
   * - checks
     - More than half of the searches of a refined table were checks, which
       need no value.
     - Built. A check is a reference trial and two trials a criterion at the
       table's value less and plus the bound, rounded inward
       (tests/test_refine.py: a direct boundary just inside and just past the
       bound on each side, a window across zero, the inward rounding, two
       side states in both orders, a check deck that fails, and a check next
       to a banded point, each of the last two searched in full).
   * - step
     - The search decks stepped at most 50 ps, and 25 ps in a latch's. Against
       a 2 ps step, 50 ps moved boundaries by up to 5 ps and 25 ps by up to
       2.5 ps, where the unseen-point gate, which runs at the same step,
       cannot see it.
     - Fixed. ``benches/constraint_search.py --step-study 50p 25p 10p 5p``
       searches the smallest, middle and largest slews of one table of each
       deck kind at each corner at every step and at 2 ps, and picks the
       largest step at which, and at every smaller step given, every
       boundary lies within 0.5 ps of its 2 ps value (tests/test_bench_search.py:
       a probe just inside and just past the bound, steps in both orders, a
       step that meets the bound above one that misses it, a missing probe
       and a garbled step). In its run of 2026-12-22 in this checkout (8 cores,
       AMD EPYC) 10 ps moved a clock gate storing 0 by 1.25 ps and 5 ps
       moved no boundary by more than 0.25 ps, so every search deck steps at
       most 5 ps (reports/constraints.md gives the study).
   * - shunt
     - On the 5 ps step, a trial of sg13g2_dfrbp_2 D setup fall at ss (slews
       1.8852 and 2.1963 ns, 348.25 ps, next to the boundary) stopped with
       "Timestep too small" where the clock ramp ends, in the seeded, wide
       and full-scan decks alike, which stopped the run.
     - Fixed. Every search, preload and trial deck puts 1 Tohm from each node
       to ground (``rshunt``). The same deck then runs through, its other
       trials moved by 0.06 ps at most and the trial next to the boundary
       flipped, one lattice step (probe in this checkout on 2026-12-22).
   * - retry
     - With the shunt, a trial of sg13g2_dfrbpq_1 D hold fall at tt (slews
       1.5741 and 2.1963 ns, next to the boundary) still stopped with
       "Timestep too small" where the clock ramp ends, from time zero (the
       rule of the unseen-point gate) and from the saved state, in the
       full-scan deck of `benches/constraint_search.py --table`, which
       stopped its run from time zero (commit e84d364, 2026-12-22). The
       tables never searched that point in full, as its check by two trials
       passed.
     - Fixed. Each trial's transient runs again at 2 ps and then at 1 ps
       while ngspice has stopped it short of the judged window's end; at 2 ps
       both starts ran through, at 2.5 ps the one from time zero did not. The
       deck prints a line for each retry, and the runner lets one "Timestep
       too small" before a stop time pass for each such line, so a transient
       that no step carries through still fails the deck
       (tests/test_runner.py: one retry for one stop, fewer retries than
       stops, another failure beside a retry, a garbled retry line;
       tests/test_transient_retry.py: the deck of that point runs through
       with its retries and fails without them). A trial that stops short
       nowhere runs as before. In the run of the committed tables (commit
       3c04c50) two check decks at ss and the seeded and wide decks of one
       point of sg13g2_dfrbp_2 at ss failed so, and those points were
       searched in full by the next stage instead; the tables stand as that
       run wrote them.
   * - history
     - Tables came from states that a clock edge loads; at ff sg13g2_sdfbbp_1
       Q_N fell 7.3% slower from SET_B after RESET_B released with CLK high
       (its test, before the repair).
     - Fixed. Every history is measured from its saved state and the largest
       written (tests/test_delay_history.py).
   * - interval
     - Midpoints judged at the full bound hid transition misses of up to
       8.2% at 4 to 10 fF (its test, before the repair), and chgtol 1e-14
       biased fast edges.
     - Fixed. Checks at half the bound, chgtol 1e-17, 20 ps above 10 fF
       (tests/test_delay_interval.py, tests/test_delay_step.py).
