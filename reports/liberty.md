# Liberty of the five cells

This report is written by `ifsense report` from build/tables, the signoff reports of both criteria, the timed-path results and the CI cost file. Rerun that command to renew it.

The tables come from the runs of ifsense characterise of the five cells on the grids of the committed files at tt, ss and ff, in a build folder of its own in this checkout on 2026-12-21 (08:36 to 09:30 UTC, on the code of commit c0a7756 and of the commits after it up to 4e22a8a, which leave the delay stage unchanged, 6 and then 4 parallel runs on 8 cores shared with other runs), with the release arcs of sg13g2_dlhrq_1 and sg13g2_sdfbbp_1 measured from the header's grid and refined on the code of commit 9cc683b (09:40 to 10:00 UTC), and ifsense liberty deciding the when splits over the three corners. The setup and hold of sg13g2_dfrbpq_1 at every corner and of sg13g2_dfrbp_2 at tt are carried unchanged from the committed files, which name their searches (reports/constraints.md), and those of sg13g2_dfrbp_2 at ss and ff come from the searches of reports/constraints_dfrbp_2.md. The signoff figures come from the CI run of commit 6ca619d on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-21, 8 cores), which ended SIGNOFF PASS for both criteria.

### tt

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 332 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 326 | 0, 0 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 19 (13) | 10 | 586 | 2, 1 | 66 of 66, 66 of 66 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 98 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.04%, 2.04%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 228.7 | 228.2 | 0.22% |
| launch_to_capture | fall | 217.6 | 218.2 | 0.28% |
| latch_transparent | rise | 275.6 | 277.2 | 0.60% |
| latch_transparent | fall | 242.1 | 242.4 | 0.12% |
| clear_to_q | fall | 357.1 | 357.6 | 0.15% |
| gated_clock | rise | 150.1 | 147.8 | 1.58% |
| gated_clock | fall | 136.7 | 135.9 | 0.62% |
| gated_clock_to_q | rise | 508.2 | 515.5 | 1.41% |
| gated_clock_to_q | fall | 453.3 | 461.1 | 1.70% |

Worst timed-path error at tt: 1.70% (bound 10%).

### ss

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 317 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 301 | 0, 0 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 19 (13) | 10 | 577 | 1, 2 | 66 of 66, 66 of 66 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 98 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 1.74%, 1.74%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 334.1 | 332.5 | 0.48% |
| launch_to_capture | fall | 321.0 | 320.9 | 0.04% |
| latch_transparent | rise | 412.1 | 414.0 | 0.46% |
| latch_transparent | fall | 365.2 | 363.9 | 0.34% |
| clear_to_q | fall | 547.0 | 549.2 | 0.40% |
| gated_clock | rise | 216.4 | 212.1 | 2.01% |
| gated_clock | fall | 189.5 | 187.3 | 1.19% |
| gated_clock_to_q | rise | 782.6 | 792.8 | 1.29% |
| gated_clock_to_q | fall | 698.8 | 709.6 | 1.52% |

Worst timed-path error at ss: 2.01% (bound 10%).

### ff

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 301 | 0, 0 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 6 (3) | 6 | 359 | 1, 1 | 35 of 35, 35 of 35 |
| sg13g2_sdfbbp_1 | 19 (13) | 10 | 620 | 3, 1 | 66 of 66, 66 of 66 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 113 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.18%, 2.18%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 162.0 | 162.5 | 0.32% |
| launch_to_capture | fall | 156.8 | 158.3 | 0.93% |
| latch_transparent | rise | 190.0 | 193.0 | 1.51% |
| latch_transparent | fall | 169.2 | 170.9 | 0.98% |
| clear_to_q | fall | 249.2 | 251.7 | 0.99% |
| gated_clock | rise | 111.1 | 108.9 | 2.05% |
| gated_clock | fall | 102.1 | 102.6 | 0.43% |
| gated_clock_to_q | rise | 344.9 | 350.8 | 1.68% |
| gated_clock_to_q | fall | 312.2 | 318.4 | 1.95% |

Worst timed-path error at ff: 2.05% (bound 10%).

## Cost of CI

Measured in the CI run of commit 6ca619d on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-21, 8 cores), which ended SIGNOFF PASS for both criteria, as CPU minutes (user and system time of each item and its children) and wall minutes.

The release column prices each item as it runs once all 30 Liberty files hold setup and hold. A search at release is priced at 10.5 trials of 0.42 CPU seconds, the CPU time a trial took over the searched tables of build/constraints. Unit tests, devices, discovery, sample tables, sample liberty, timed paths, mapping, corners and pending do not grow and keep their measured CPU minutes. Sample constraints adds to its measured time the searches of one latch table and one clock-gate table, each of 158.6 grid points, the mean of the flip-flop tables of build/constraints. Unseen points searches 2 listed points of every arc class (a setup or hold arc of the five cells at one edge) at each of 3 corners and in each side state of the arc, 264 searches in all, in place of its measured time. Each signoff run adds to its measured time the setup and hold tables that its files lack today. The files of a criterion hold 96 at release, both edges of every discovered setup and hold arc at each corner, less the tables that the files in build/lib hold now (72 to add under pass-fail at 0.2 s a table and 72 to add under pushout at 0.2 s a table). A table is priced at the seconds of one item of the run's arcs check (the check's wall seconds over its items), because the signoff report gives no CPU time for a check. The faults inside the pushout run keep their measured time.

| item | CPU minutes | wall minutes | CPU minutes at release |
| --- | --- | --- | --- |
| unit tests | 3.2 | 2.8 | 3.2 |
| devices | 1.6 | 0.6 | 1.6 |
| discovery | 0.9 | 0.2 | 0.9 |
| discovery sweep | 1.0 | 0.2 | 1.0 |
| sample tables | 6.8 | 1.1 | 6.8 |
| sample constraints | 19.0 | 4.3 | 42.0 |
| sample liberty | 0.2 | 0.1 | 0.2 |
| unseen points | 6.3 | 1.2 | 19.2 |
| timed paths pass-fail tt | 0.3 | 0.3 | 0.3 |
| timed paths pass-fail ss | 0.4 | 0.4 | 0.4 |
| timed paths pass-fail ff | 0.5 | 0.5 | 0.5 |
| timed paths pushout tt | 0.1 | 0.0 | 0.1 |
| timed paths pushout ss | 0.0 | 0.0 | 0.0 |
| timed paths pushout ff | 0.0 | 0.0 | 0.0 |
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
| corners pass-fail | 0.0 | 0.0 | 0.0 |
| corners pushout | 0.0 | 0.0 | 0.0 |
| pending | 0.0 | 0.0 | 0.0 |
| signoff pass-fail | 11.6 | 1.7 | 11.8 |
| signoff pushout | 40.4 | 7.4 | 40.6 |
| all items | 92.5 | 21.0 | 128.8 |

As measured the items take 92.5 core-minutes, under 100. At release they take 128.8 core-minutes, not under 100.

Wall seconds of each check inside the two signoff runs, as their reports give them (the faults run in the pushout run only):

| check | pass-fail | pushout |
| --- | --- | --- |
| lock | 0 | 0 |
| logic | 75 | 58 |
| liberty | 1 | 1 |
| arcs | 98 | 93 |
| reference | 6 | 6 |
| spec | 26 | 33 |
| rebuilt | 0 | 1 |
| goals | 0 | 0 |
| faults | 0 | 350 |
