# Liberty of the five cells

This report is written by `ifsense report` from build/tables, the signoff reports of both criteria, the timed-path results and the CI cost file. Rerun that command to renew it.

The tables come from the runs of ifsense characterise of the five cells on the grids of the committed files at tt, ss and ff, in a build folder of its own in this checkout on 2026-12-21 (13:25 to 14:27 UTC, 8 parallel runs on 8 cores), on the code of commit 9d0ea90, whose delay decks step each load's transient by its load, and ifsense liberty deciding the when splits over the three corners. The grids are those of the refined run of 2026-12-20, with the release arcs of sg13g2_dlhrq_1 and sg13g2_sdfbbp_1 and the clock arcs when SCE of sg13g2_sdfbbp_1 on the grids that their first runs refined from the header's grid. The setup and hold of sg13g2_dfrbpq_1 and sg13g2_dfrbp_2 are carried unchanged from the committed files, which name their searches (reports/constraints.md and reports/constraints_dfrbp_2.md). The signoff figures come from the CI run of commit fd8ca7b on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-21, 8 cores), which ended SIGNOFF PASS for both criteria.

### tt

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 332 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 326 | 0, 0 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 782 | 0, 0 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 98 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.16%, 2.16%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 228.9 | 228.2 | 0.33% |
| launch_to_capture | fall | 217.5 | 218.2 | 0.29% |
| latch_transparent | rise | 275.5 | 277.2 | 0.62% |
| latch_transparent | fall | 242.1 | 242.4 | 0.13% |
| clear_to_q | fall | 357.2 | 357.6 | 0.13% |
| gated_clock | rise | 150.2 | 147.8 | 1.61% |
| gated_clock | fall | 136.8 | 135.9 | 0.68% |
| gated_clock_to_q | rise | 508.0 | 515.5 | 1.44% |
| gated_clock_to_q | fall | 453.1 | 461.1 | 1.73% |

Worst timed-path error at tt: 1.73% (bound 10%).

### ss

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 317 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 301 | 0, 0 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 773 | 0, 0 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 98 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 1.96%, 1.96%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 334.1 | 332.5 | 0.48% |
| launch_to_capture | fall | 320.9 | 320.9 | 0.01% |
| latch_transparent | rise | 411.9 | 414.0 | 0.49% |
| latch_transparent | fall | 365.1 | 363.9 | 0.32% |
| clear_to_q | fall | 547.2 | 549.2 | 0.35% |
| gated_clock | rise | 216.4 | 212.1 | 2.01% |
| gated_clock | fall | 189.6 | 187.3 | 1.24% |
| gated_clock_to_q | rise | 782.2 | 792.8 | 1.34% |
| gated_clock_to_q | fall | 698.6 | 709.6 | 1.55% |

Worst timed-path error at ss: 2.01% (bound 10%).

### ff

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 301 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 359 | 0, 0 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 816 | 0, 0 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 113 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.23%, 2.23%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 162.1 | 162.5 | 0.23% |
| launch_to_capture | fall | 156.8 | 158.3 | 0.91% |
| latch_transparent | rise | 190.0 | 193.0 | 1.51% |
| latch_transparent | fall | 169.2 | 170.9 | 0.98% |
| clear_to_q | fall | 249.3 | 251.7 | 0.93% |
| gated_clock | rise | 111.1 | 108.9 | 2.05% |
| gated_clock | fall | 102.1 | 102.6 | 0.44% |
| gated_clock_to_q | rise | 344.8 | 350.8 | 1.69% |
| gated_clock_to_q | fall | 312.3 | 318.4 | 1.94% |

Worst timed-path error at ff: 2.05% (bound 10%).

The cost of CI below was written again from the CI run of commit c496d53 on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-22, 8 cores, AMD EPYC), which ended SIGNOFF PASS for both criteria with 7 of 7 faults caught and counted 27.2 core-minutes, after the rest of this report, which its first lines name.

## Cost of CI

Measured in the CI run of commit c496d53 on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-22, 8 cores, AMD EPYC), which ended SIGNOFF PASS for both criteria with 7 of 7 faults caught and counted 27.2 core-minutes, as CPU minutes (user and system time of each item and its children) and wall minutes.

The release column prices each item as it runs once all 30 Liberty files hold setup and hold. Each item is priced on the slowest machine measured, where a trial of the sample's decks took 0.42 CPU seconds (the sample's searches of D hold_rising fall of sg13g2_dfrbpq_1 at tt in the CI run of commit fd8ca7b on that machine, whose cost table reports/liberty.md gave until commit 9ac4f26) against 0.17 in this run, so its CPU minutes here are multiplied by 2.54. A search that joins at release is priced at 10.5 trials of 0.70 CPU seconds, the slowest seconds a trial measured on any machine (a trial of the search of sg13g2_sdfbbp_1 at tt, 12.6 ns simulated, on the code of commits 44be814 and 9647da1 in a build folder of its own on the 8-core machine of the runs before 2026-12-22). Unit tests, devices, discovery, sample tables, sample liberty, timed paths, mapping, corners and pending do not grow. Sample constraints adds the searches of the header's 16 points of one table of each deck kind that joins the sample (latch setup, latch hold, clock gate storing 0 and clock gate storing 1), 64 searches. Unseen points searches 2 listed points of every arc class (a setup or hold arc of the five cells at one edge) at each of 3 corners and in each side state of the arc, 264 searches in all, in place of its measured time. Each signoff run adds to its measured time the setup and hold tables that its files lack today. The files of a criterion hold 96 at release, both edges of every discovered setup and hold arc at each corner, less the tables that the files in build/lib hold now (72 to add under pass-fail at 0.1 s a table and 72 to add under pushout at 0.1 s a table). A table is priced at the seconds of one item of the run's arcs check (the check's wall seconds over its items), because the signoff report gives no CPU time for a check. The faults inside the pushout run do not grow.

| item | CPU minutes | wall minutes | CPU minutes at release |
| --- | --- | --- | --- |
| unit tests | 1.8 | 1.6 | 4.6 |
| devices | 0.8 | 0.3 | 2.0 |
| discovery | 0.4 | 0.1 | 1.1 |
| discovery sweep | 0.4 | 0.1 | 1.1 |
| sample tables | 3.8 | 0.6 | 9.5 |
| sample constraints | 2.5 | 0.9 | 14.1 |
| sample liberty | 0.1 | 0.1 | 0.2 |
| unseen points | 2.4 | 0.5 | 32.3 |
| timed paths pass-fail tt | 0.2 | 0.2 | 0.4 |
| timed paths pass-fail ss | 0.2 | 0.2 | 0.4 |
| timed paths pass-fail ff | 0.2 | 0.2 | 0.4 |
| timed paths pushout tt | 0.0 | 0.0 | 0.1 |
| timed paths pushout ss | 0.0 | 0.0 | 0.1 |
| timed paths pushout ff | 0.0 | 0.0 | 0.1 |
| mapping pass-fail tt | 0.0 | 0.0 | 0.0 |
| mapping pass-fail ss | 0.0 | 0.0 | 0.0 |
| mapping pass-fail ff | 0.0 | 0.0 | 0.0 |
| mapping pushout tt | 0.0 | 0.0 | 0.0 |
| mapping pushout ss | 0.0 | 0.0 | 0.0 |
| mapping pushout ff | 0.0 | 0.0 | 0.0 |
| mapping pass-fail tt without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| mapping pass-fail ss without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| mapping pass-fail ff without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| mapping pushout tt without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| mapping pushout ss without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| mapping pushout ff without sg13g2_dfrbpq_1 | 0.0 | 0.0 | 0.0 |
| corners pass-fail | 0.0 | 0.0 | 0.1 |
| corners pushout | 0.0 | 0.0 | 0.1 |
| pending | 0.0 | 0.0 | 0.0 |
| signoff pass-fail | 4.5 | 0.6 | 11.6 |
| signoff pushout | 9.4 | 1.7 | 24.1 |
| all items | 26.8 | 7.0 | 102.4 |

As measured the items take 26.8 core-minutes, under 100. At release they take 102.4 core-minutes, not under 100. The next cut of the plan is the unseen gate's searches from the saved preload state on the kit's netlist, then the sample, never the trials per bisection, the files that signoff judges or the arc classes of the accuracy gates.

Wall seconds of each check inside the two signoff runs, as their reports give them (the faults run in the pushout run only):

| check | pass-fail | pushout |
| --- | --- | --- |
| lock | 0 | 0 |
| logic | 30 | 32 |
| liberty | 1 | 0 |
| arcs | 38 | 40 |
| reference | 2 | 2 |
| spec | 6 | 11 |
| rebuilt | 0 | 0 |
| goals | 0 | 0 |
| faults | 0 | 62 |
