# Liberty of the five cells

This report is written by `ifsense report` from build/tables, the signoff reports of both criteria, the timed-path results and the CI cost file. Rerun that command to renew it.

The tables come from the runs of ifsense characterise --committed pass-fail --refine of the five cells at tt, ss and ff on the code of commit 8f71cd4, in build folders of their own in this checkout on 2026-12-22 (20:47 to 23:32 UTC, the three corners side by side on 8 cores, AMD EPYC), each refined from the grid of the file before, with every history of each arc's starting state, and ifsense liberty deciding the when splits over the three corners, which kept every timing group. The setup and hold of sg13g2_dfrbpq_1 and sg13g2_dfrbp_2 are carried unchanged from the committed files, which name their searches (reports/constraints.md and reports/constraints_dfrbp_2.md). The signoff figures come from the CI run of commit 22cfc0e on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-22 23:41 to 00:02 UTC, 8 cores, AMD EPYC), which ended SIGNOFF PASS for both criteria with 7 of 7 faults caught and counted 64.4 core-minutes.

### tt

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 363 | 0, 4 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 161 | 0, 2 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 386 | 3, 4 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 915 | 1, 16 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 170 | 3, 6 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.43%, 2.43%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 230.1 | 228.2 | 0.83% |
| launch_to_capture | fall | 217.3 | 218.2 | 0.39% |
| latch_transparent | rise | 275.7 | 277.2 | 0.55% |
| latch_transparent | fall | 242.3 | 242.4 | 0.05% |
| clear_to_q | fall | 355.7 | 357.6 | 0.53% |
| gated_clock | rise | 152.8 | 147.8 | 3.35% |
| gated_clock | fall | 139.5 | 135.9 | 2.64% |
| gated_clock_to_q | rise | 510.7 | 515.5 | 0.91% |
| gated_clock_to_q | fall | 454.7 | 461.1 | 1.39% |

Worst timed-path error at tt: 3.35% (bound 10%).

### ss

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 354 | 0, 5 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 161 | 0, 2 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 356 | 2, 5 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 923 | 3, 16 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 170 | 4, 5 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.24%, 2.24%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 335.8 | 332.5 | 1.01% |
| launch_to_capture | fall | 320.8 | 320.9 | 0.03% |
| latch_transparent | rise | 412.4 | 414.0 | 0.38% |
| latch_transparent | fall | 365.5 | 363.9 | 0.43% |
| clear_to_q | fall | 547.4 | 549.2 | 0.31% |
| gated_clock | rise | 220.2 | 212.1 | 3.81% |
| gated_clock | fall | 193.2 | 187.3 | 3.17% |
| gated_clock_to_q | rise | 786.0 | 792.8 | 0.86% |
| gated_clock_to_q | fall | 701.2 | 709.6 | 1.18% |

Worst timed-path error at ss: 3.81% (bound 10%).

### ff

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 345 | 1, 5 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 154 | 0, 1 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 466 | 6, 7 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 20 (14) | 14 | 942 | 2, 14 | 78 of 78, 78 of 78 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 162 | 2, 4 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.52%, 2.52%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 162.7 | 162.5 | 0.12% |
| launch_to_capture | fall | 156.5 | 158.3 | 1.11% |
| latch_transparent | rise | 192.3 | 193.0 | 0.34% |
| latch_transparent | fall | 171.2 | 170.9 | 0.16% |
| clear_to_q | fall | 250.2 | 251.7 | 0.59% |
| gated_clock | rise | 111.2 | 108.9 | 2.09% |
| gated_clock | fall | 104.1 | 102.6 | 1.53% |
| gated_clock_to_q | rise | 345.7 | 350.8 | 1.44% |
| gated_clock_to_q | fall | 312.1 | 318.4 | 1.98% |

Worst timed-path error at ff: 2.09% (bound 10%).

The cost of CI below is carried from the report of the CI run of commit c496d53 and was not written again: the CI run named above counted 64.4 core-minutes, and its sample's searches of D hold_rising fall of sg13g2_dfrbpq_1 at tt took 0.61 CPU seconds a trial, slower than the 0.42 of the slowest machine that the section prices at, so pricing at release needs that machine measured again.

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
