# Liberty of the five cells

This report is written by `ifsense report` from build/tables, the signoff reports of both criteria, the timed-path results and the CI cost file. Rerun that command to renew it.

The tables come from the runs of ifsense characterise and ifsense liberty at tt, ff and ss on 2026-12-20 (19:38 to 21:07 UTC, 8 cores) on a working tree based on commit 1acb3ad, which the files name 1acb3adcff1d-dirty, with the setup and hold of sg13g2_dfrbpq_1 and sg13g2_dfrbp_2 added at commit ecfe79a (reports/constraints.md). The signoff figures come from the CI run of make test on a clean clone of commit ecfe79a with an empty HOME (.ci/run, 2026-12-21), whose pass-fail run ended SIGNOFF PASS and whose pushout run failed only its faults check (the XN6 entry named two checks and one constraint-unit entry named the setup storing 1, both mended in the next commit).

### tt

| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | 10 (4) | 6 | 332 | 3, 2 | 47 of 47, 47 of 47 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 5 (2) | 5 | 277 | 2, 2 | 31 of 31, 31 of 31 |
| sg13g2_sdfbbp_1 | 12 (6) | 8 | 465 | 5, 4 | 62 of 62, 62 of 62 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 98 | 0, 0 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.06%, 2.06%.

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
| sg13g2_dfrbp_2 | 8 (4) | 6 | 317 | 2, 1 | 43 of 43, 43 of 43 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 5 (2) | 5 | 252 | 0, 1 | 31 of 31, 31 of 31 |
| sg13g2_sdfbbp_1 | 13 (7) | 8 | 457 | 5, 3 | 66 of 66, 66 of 66 |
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
| sg13g2_dfrbp_2 | 8 (4) | 6 | 301 | 0, 1 | 43 of 43, 43 of 43 |
| sg13g2_dfrbpq_1 | 6 (2) | 3 | 147 | 0, 0 | 27 of 27, 27 of 27 |
| sg13g2_dlhrq_1 | 5 (2) | 5 | 295 | 4, 2 | 31 of 31, 31 of 31 |
| sg13g2_sdfbbp_1 | 10 (4) | 8 | 491 | 9, 3 | 54 of 54, 54 of 54 |
| sg13g2_slgcp_1 | 1 (0) | 2 | 113 | 1, 1 | 11 of 11, 11 of 11 |

Kit median delay and slew error (signoff reference, pass-fail and pushout files): 2.19%, 2.19%.

Timed paths on sg13g2_dfrbp_2.lib, sg13g2_dfrbpq_1.lib, sg13g2_dlhrq_1.lib, sg13g2_sdfbbp_1.lib, sg13g2_slgcp_1.lib:

| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |
| --- | --- | --- | --- | --- |
| launch_to_capture | rise | 162.0 | 162.5 | 0.32% |
| launch_to_capture | fall | 156.8 | 158.3 | 0.93% |
| latch_transparent | rise | 190.0 | 193.0 | 1.52% |
| latch_transparent | fall | 169.2 | 170.9 | 0.98% |
| clear_to_q | fall | 249.2 | 251.7 | 0.99% |
| gated_clock | rise | 111.1 | 108.9 | 2.05% |
| gated_clock | fall | 102.1 | 102.6 | 0.43% |
| gated_clock_to_q | rise | 344.9 | 350.8 | 1.68% |
| gated_clock_to_q | fall | 312.2 | 318.4 | 1.95% |

Worst timed-path error at ff: 2.05% (bound 10%).

The cost of CI below was written again from the CI run of commit 3429e38 on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-21 06:55 to 07:16 UTC, 8 cores), which ended SIGNOFF PASS for both criteria and counted 76.8 core-minutes, after the rest of this report, which its first lines name.

## Cost of CI

Measured in the CI run of commit 3429e38 on a clean clone with a copy of shared beside it and an empty HOME (.ci/run, 2026-12-21 06:55 to 07:16 UTC, 8 cores), which ended SIGNOFF PASS for both criteria and counted 76.8 core-minutes, as CPU minutes (user and system time of each item and its children) and wall minutes.

The release column prices each item as it runs once all 30 Liberty files hold setup and hold. A search at release is priced at 10.5 trials of 0.41 CPU seconds, the CPU time a trial took over the searched tables of build/constraints. Unit tests, devices, discovery, sample tables, sample liberty, timed paths, mapping and pending do not grow and keep their measured CPU minutes. Sample constraints adds to its measured time the searches of one latch table and one clock-gate table, each of 159.3 grid points, the mean of the flip-flop tables of build/constraints. Unseen points searches 2 listed points of every arc class (a setup or hold arc of the five cells at one edge) at each of 3 corners and in each side state of the arc, 264 searches in all, in place of its measured time. Each signoff run adds to its measured time the setup and hold tables that its files lack today. The files of a criterion hold 96 at release, both edges of every discovered setup and hold arc at each corner, less the tables that the files in build/lib hold now (80 to add under pass-fail at 0.1 s a table and 80 to add under pushout at 0.1 s a table). A table is priced at the seconds of one item of the run's arcs check (the check's wall seconds over its items), because the signoff report gives no CPU time for a check. The faults inside the pushout run keep their measured time.

| item | CPU minutes | wall minutes | CPU minutes at release |
| --- | --- | --- | --- |
| unit tests | 2.2 | 1.9 | 2.2 |
| devices | 1.6 | 0.6 | 1.6 |
| discovery | 0.9 | 0.2 | 0.9 |
| sample tables | 6.3 | 1.0 | 6.3 |
| sample constraints | 16.7 | 3.8 | 39.4 |
| sample liberty | 0.1 | 0.1 | 0.1 |
| unseen points | 3.6 | 0.7 | 18.8 |
| timed paths pass-fail tt | 0.4 | 0.3 | 0.4 |
| timed paths pass-fail ss | 0.4 | 0.3 | 0.4 |
| timed paths pass-fail ff | 0.3 | 0.3 | 0.3 |
| timed paths pushout tt | 0.0 | 0.0 | 0.0 |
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
| pending | 0.0 | 0.0 | 0.0 |
| signoff pass-fail | 9.6 | 1.3 | 9.8 |
| signoff pushout | 33.6 | 6.1 | 33.8 |
| all items | 76.0 | 16.8 | 114.2 |

As measured the items take 76.0 core-minutes, under 100. At release they take 114.2 core-minutes, not under 100.

Wall seconds of each check inside the two signoff runs, as their reports give them (the faults run in the pushout run only):

| check | pass-fail | pushout |
| --- | --- | --- |
| lock | 0 | 0 |
| logic | 61 | 70 |
| liberty | 2 | 2 |
| arcs | 76 | 77 |
| reference | 6 | 5 |
| spec | 9 | 15 |
| rebuilt | 0 | 0 |
| goals | 0 | 0 |
| faults | 0 | 289 |
