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

## Cost of CI

Measured in the CI run of commit ecfe79a (110.5 core-minutes in all by .ci/run, on 8 cores), as CPU minutes (user and system time of each item and its children) and wall minutes.

| item | CPU minutes | wall minutes |
| --- | --- | --- |
| unit tests | 2.1 | 1.7 |
| devices | 1.9 | 0.9 |
| discovery | 1.1 | 0.2 |
| sample tables | 7.4 | 1.3 |
| sample constraints | 61.8 | 9.1 |
| sample liberty | 0.1 | 0.1 |
| unseen points | 4.9 | 0.9 |
| timed paths pass-fail tt | 0.4 | 0.4 |
| timed paths pass-fail ss | 0.4 | 0.4 |
| timed paths pass-fail ff | 0.4 | 0.4 |
| timed paths pushout tt | 0.0 | 0.0 |
| timed paths pushout ss | 0.0 | 0.0 |
| timed paths pushout ff | 0.0 | 0.0 |
| mapping pass-fail tt | 0.0 | 0.0 |
| mapping pass-fail ss | 0.0 | 0.0 |
| mapping pass-fail ff | 0.0 | 0.0 |
| mapping pushout tt | 0.0 | 0.0 |
| mapping pushout ss | 0.0 | 0.0 |
| mapping pushout ff | 0.0 | 0.0 |
| mapping pass-fail tt without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| mapping pass-fail ss without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| mapping pass-fail ff without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| mapping pushout tt without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| mapping pushout ss without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| mapping pushout ff without sg13g2_dfrbpq_1 | 0.0 | 0.0 |
| pending | 0.0 | 0.0 |
| signoff pass-fail | 10.7 | 1.5 |
| signoff pushout | 18.0 | 3.6 |
| all items | 109.4 | 20.7 |

Wall seconds of each check inside the two signoff runs, as their reports give them (the faults run in the pushout run only):

| check | pass-fail | pushout |
| --- | --- | --- |
| lock | 0 | 0 |
| logic | 70 | 58 |
| liberty | 1 | 1 |
| arcs | 90 | 100 |
| reference | 5 | 5 |
| spec | 40 | 24 |
| rebuilt | 0 | 0 |
| goals | 0 | 0 |
| faults | 0 | 112 |
