# Solver speed

Written by `cumdelay --config config/release.toml speed --report reports/solver_speed.md` on a machine with 8 cores. For each case, one transient of the cell's first arc (both input edges) at the corner's reference transition and a load of its reference fanout of inv_2 inputs, in a Monte Carlo sample's window, under the draw of seed 1 of the mismatch section on both engines. ngspice runs 20 such transients in one batch deck (one process, one load of the kit's models, whose time is shared among them); the solver runs the same transient 20 times on one thread with its tables in memory. Each engine's batch ran 5 times, the two in turn, one process at a time; the time per transient is the batch's wall time over its count, and the median and the least and greatest over the repetitions are given.

| corner | cell | arc | devices | ngspice ms, median (spread) | solver ms, median (spread) | ngspice / solver | solver steps | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v30 | inv_2 | A | 4 | 701.8 (663.9 to 915.1) | 6.66 (5.73 to 6.95) | 105.3 | 338 | 653 |
| tt_025C_0v30 | nand2_1 | A | 4 | 784.8 (748.5 to 861.9) | 3.64 (3.01 to 8.50) | 215.7 | 374 | 742 |
| tt_025C_0v30 | and2_4 | A | 12 | 1019.1 (945.3 to 1247.8) | 22.68 (18.36 to 25.08) | 44.9 | 384 | 1038 |
| tt_025C_0v30 | maj3_1 | A_B0C1 | 14 | 1375.3 (1280.2 to 1544.0) | 35.38 (24.75 to 39.31) | 38.9 | 452 | 1427 |
| tt_025C_0v30 | xor3_1 | A_B0C0 | 22 | 2093.4 (1895.5 to 2218.5) | 77.09 (67.21 to 83.00) | 27.2 | 592 | 1914 |
| tt_025C_0v30 | fa_2 | COUT.A_B0CIN1 | 32 | 2608.0 (2586.2 to 2884.8) | 85.10 (71.33 to 94.32) | 30.6 | 506 | 1637 |
| tt_025C_1v80 | inv_2 | A | 4 | 832.3 (781.5 to 855.6) | 9.93 (8.63 to 10.54) | 83.8 | 299 | 731 |
| tt_025C_1v80 | nand2_1 | A | 4 | 810.9 (782.9 to 862.9) | 8.21 (7.69 to 8.57) | 98.8 | 307 | 829 |

The profile below comes from one further batch of 20 solver transients per case with the part timers on (each part's wall time summed on its thread, which adds a little to every part). Table lookups interpolate the device's 4 x 4 x 4 node block, filled from the table collapsed along the threshold shift where the lookup leaves the block of the one before. A device none of whose terminals moved more than 10 uV since its last lookup is moved along that lookup's Jacobian instead (bypassed). Times are milliseconds per transient, with each part's share of the transient.

| part | inv_2 0.3 V | nand2_1 0.3 V | and2_4 0.3 V | maj3_1 0.3 V | xor3_1 0.3 V | fa_2 0.3 V | inv_2 1.8 V | nand2_1 1.8 V |
|---|---|---|---|---|---|---|---|---|
| node blocks filled | 0.924 (11%) | 0.279 (6%) | 2.459 (12%) | 4.183 (10%) | 9.411 (10%) | 7.933 (8%) | 2.720 (26%) | 1.991 (21%) |
| table lookups, blocks filled aside | 2.759 (34%) | 1.628 (37%) | 8.004 (39%) | 16.607 (38%) | 38.086 (41%) | 36.543 (38%) | 3.194 (31%) | 2.840 (30%) |
| junction and overlap curves | 1.027 (13%) | 0.603 (14%) | 2.888 (14%) | 5.587 (13%) | 13.119 (14%) | 12.386 (13%) | 1.309 (13%) | 1.179 (12%) |
| terminal currents, charges and Jacobians | 0.788 (10%) | 0.399 (9%) | 2.088 (10%) | 4.427 (10%) | 9.828 (11%) | 9.509 (10%) | 0.797 (8%) | 0.680 (7%) |
| bypassed devices and matrix assembly | 1.414 (18%) | 0.813 (19%) | 3.779 (18%) | 8.706 (20%) | 17.559 (19%) | 20.228 (21%) | 1.341 (13%) | 1.481 (16%) |
| LU solves | 0.424 (5%) | 0.248 (6%) | 0.556 (3%) | 2.412 (6%) | 3.017 (3%) | 6.452 (7%) | 0.374 (4%) | 0.491 (5%) |
| Newton and step control | 0.699 (9%) | 0.416 (9%) | 0.830 (4%) | 1.840 (4%) | 2.211 (2%) | 2.427 (3%) | 0.667 (6%) | 0.757 (8%) |
| operating point at the start, its parts counted above | 0.773 (10%) | 0.523 (12%) | 1.910 (9%) | 3.938 (9%) | 6.148 (7%) | 8.811 (9%) | 0.822 (8%) | 1.091 (12%) |
| measurement | 0.017 (0%) | 0.009 (0%) | 0.017 (0%) | 0.023 (0%) | 0.025 (0%) | 0.024 (0%) | 0.018 (0%) | 0.019 (0%) |
| lookups | 1476 | 1372 | 5694 | 8291 | 19118 | 19569 | 1640 | 1463 |
| bypassed device evaluations | 3072 | 3760 | 13350 | 20745 | 39754 | 55087 | 3028 | 3669 |
| circuit evaluations | 1137 | 1283 | 1587 | 2074 | 2676 | 2333 | 1167 | 1283 |
| LU solves | 746 | 856 | 1150 | 1569 | 2031 | 1774 | 815 | 923 |
| nodes collapsed | 3712 | 2536 | 10485 | 9740 | 18685 | 20630 | 10128 | 6674 |
| block fills | 274 | 185 | 1002 | 1134 | 2647 | 1930 | 774 | 469 |

The largest part of inv_2 at tt_025C_0v30 is table lookups, blocks filled aside, 34% of its transient.

The largest part of nand2_1 at tt_025C_0v30 is table lookups, blocks filled aside, 37% of its transient.

The largest part of and2_4 at tt_025C_0v30 is table lookups, blocks filled aside, 39% of its transient.

The largest part of maj3_1 at tt_025C_0v30 is table lookups, blocks filled aside, 38% of its transient.

The largest part of xor3_1 at tt_025C_0v30 is table lookups, blocks filled aside, 41% of its transient.

The largest part of fa_2 at tt_025C_0v30 is table lookups, blocks filled aside, 38% of its transient.

The largest part of inv_2 at tt_025C_1v80 is table lookups, blocks filled aside, 31% of its transient.

The largest part of nand2_1 at tt_025C_1v80 is table lookups, blocks filled aside, 30% of its transient.

The same transient's figures on both engines (the solver against ngspice):

| corner | cell | transition | load | rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|---|---|---|
| tt_025C_0v30 | inv_2 | 5e-6 s | 1.112e-14 F | 1.7362e-4 s (-0.01%) | 1.1148e-5 s (+0.16%) | 2.2586e-4 s (+0.01%) | 1.1025e-5 s (+0.03%) |
| tt_025C_0v30 | nand2_1 | 5e-6 s | 1.112e-14 F | 7.5723e-4 s (-0.01%) | 1.7450e-4 s (+0.01%) | 1.0290e-3 s (-0.01%) | 2.2001e-4 s (-0.01%) |
| tt_025C_0v30 | and2_4 | 5e-6 s | 1.112e-14 F | 2.1189e-4 s (-0.01%) | 2.0608e-4 s (-0.02%) | 1.3068e-4 s (+0.00%) | 6.5198e-5 s (+0.05%) |
| tt_025C_0v30 | maj3_1 | 5e-6 s | 1.112e-14 F | 6.3983e-4 s (+0.02%) | 2.0252e-4 s (+0.07%) | 5.2804e-4 s (-0.00%) | 6.4154e-5 s (+0.13%) |
| tt_025C_0v30 | xor3_1 | 5e-6 s | 1.112e-14 F | 4.9298e-4 s (+0.04%) | 6.0807e-4 s (+0.05%) | 3.9531e-4 s (+0.03%) | 1.5965e-4 s (+0.16%) |
| tt_025C_0v30 | fa_2 | 5e-6 s | 1.112e-14 F | 2.1211e-4 s (+0.04%) | 2.5129e-4 s (+0.03%) | 1.8206e-4 s (+0.01%) | 6.6807e-5 s (+0.13%) |
| tt_025C_1v80 | inv_2 | 5e-11 s | 1.645e-14 F | 9.3616e-11 s (-0.16%) | 5.0238e-11 s (-0.15%) | 9.1897e-11 s (+0.12%) | 3.8021e-11 s (+0.11%) |
| tt_025C_1v80 | nand2_1 | 5e-11 s | 1.645e-14 F | 1.6477e-10 s (-0.08%) | 1.1994e-10 s (-0.05%) | 1.8907e-10 s (+0.05%) | 1.2810e-10 s (+0.03%) |
