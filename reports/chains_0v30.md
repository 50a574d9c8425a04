# Chains at tt_025C_0v30

This report was written by `cumdelay chain --corner tt_025C_0v30 --samples 50 --solver-samples 1000 --report reports/chains_0v30.md` on 6 threads. Each chain ran in ngspice 45 at seeds 1 to 50 of section `tt_mm` in batched decks, and on the table-driven solver at seeds 1 to 1000 from the kit's own draws, recorded by an ngspice operating-point deck of the whole chain. Times are in microseconds.

## 1. Chains

Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. The input is a ramp of 5.00 us (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the input's 50% crossing to that output's. The table gives each chain with its nominal delay at the last output and the window each sample starts from.

| chain | stages | driven through | side inputs | other outputs loaded by | devices | short chain | nominal, rising input | nominal, falling input | window |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | 7 | inv_2.A to Y | none | none | 32 | 4 of 7 | 418.45 | 484.13 | 3360.00 |
| and2_4x5 | 5 | and2_4.A to X | B=1 | none | 72 | 3 of 5 | 823.51 | 1527.96 | 4800.00 |
| fa_2x4 | 4 | fa_2.CIN to COUT | A=1 B=0 | SUM: inv_2 | 176 | 3 of 4 | 1257.96 | 1164.11 | 3840.00 |

## 2. Samples, outcomes and pairs

Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its window runs again with the window doubled, up to 6 times, and is then censored at its window. The solver replays each ngspice sample from its recorded draw in the window that sample ended with, and every stage output's crossing time on both edges must lie within 10% of ngspice's. The histogram counts pairs by their share of that bound in the bins [0.2, 0.4, 0.6, 0.8, 1.0] and above; outcomes that differ are misses.

| chain | input | ngspice n | ngspice failed | ngspice censored | solver n | solver failed | solver censored | pairs | worst share (seed) | histogram | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | 700 | 0.188 (16) | 700 0 0 0 0 0 | pass |
| inv_2x7 | fall | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | both edges above | | |  |
| and2_4x5 | rise | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | 500 | 0.028 (43) | 500 0 0 0 0 0 | pass |
| and2_4x5 | fall | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | both edges above | | |  |
| fa_2x4 | rise | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | 400 | 0.016 (6) | 400 0 0 0 0 0 | pass |
| fa_2x4 | fall | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | both edges above | | |  |

## 3. Trends of mu and lambda

The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output of the solver's samples, censored samples included. Each increment is the difference from the output before, kept apart for rising and falling outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed beside as comparisons.

The table below gives inv_2x7 with a rising input.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 10.53 | - | 51.88 | - |  | | |  |
| n2 | rise | 81.79 | 71.26 | 1294.22 | 1242.34 |  | | |  |
| n3 | fall | 136.08 | 54.29 | 2534.23 | 1240.01 |  | | |  |
| n4 | rise | 218.79 | 82.71 | 5868.98 | 3334.75 |  | | |  |
| n5 | fall | 273.82 | 55.03 | 8149.90 | 2280.93 |  | | |  |
| n6 | rise | 357.49 | 83.67 | 13748.16 | 5598.26 |  | | |  |
| n7 | fall | 412.83 | 55.34 | 17724.30 | 3976.14 |  | | |  |

The table below gives inv_2x7 with a falling input, beside the deliverable's Table 4-1, input 1-0.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 64.79 | - | 874.66 | - | 0.65 | - | 0.37 | - |
| n2 | fall | 118.44 | 53.65 | 1815.57 | 940.91 | 1.3 | 0.65 | 2.6 | 2.23 |
| n3 | rise | 200.76 | 82.32 | 5039.95 | 3224.37 | 2.3 | 1 | 2.4 | -0.2 |
| n4 | fall | 255.58 | 54.81 | 7416.57 | 2376.62 | 3 | 0.7 | 4.5 | 2.1 |
| n5 | rise | 339.11 | 83.53 | 12547.14 | 5130.57 | 4 | 1 | 4.8 | 0.3 |
| n6 | fall | 394.59 | 55.49 | 16336.79 | 3789.65 | 4.7 | 0.7 | 6.4 | 1.6 |
| n7 | rise | 478.01 | 83.42 | 24444.33 | 8107.55 | 5.5 | 0.8 | 6.6 | 0.2 |

The table below gives and2_4x5 with a rising input, beside the deliverable's Table 4-2, input 10-11.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 181.43 | - | 725.12 | - | 2.3 | - | 3.4 | - |
| n2 | rise | 392.57 | 211.14 | 3270.89 | 2545.77 | 4.4 | 2.1 | 5.9 | 2.5 |
| n3 | rise | 611.04 | 218.47 | 6929.26 | 3658.37 | 6.5 | 2.1 | 8.4 | 2.5 |
| n4 | rise | 827.32 | 216.28 | 12334.27 | 5405.00 | 8.7 | 2.2 | 10.8 | 2.4 |
| n5 | rise | 1039.65 | 212.33 | 19744.92 | 7410.65 | 10.6 | 1.9 | 13.3 | 2.5 |

The table below gives and2_4x5 with a falling input, beside the deliverable's Table 4-2, input 11-01.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 268.29 | - | 2325.43 | - | 1.9 | - | 3.4 | - |
| n2 | fall | 588.80 | 320.50 | 10530.85 | 8205.42 | 4.4 | 2.5 | 5.3 | 1.9 |
| n3 | fall | 909.55 | 320.75 | 22724.61 | 12193.76 | 6.3 | 1.9 | 8.2 | 2.9 |
| n4 | fall | 1227.07 | 317.53 | 40078.61 | 17354.00 | 8.4 | 2.2 | 10.6 | 2.4 |
| n5 | fall | 1551.81 | 324.73 | 63308.17 | 23229.56 | 10.6 | 2.2 | 12.9 | 2.3 |

The table below gives fa_2x4 with a rising input, beside the deliverable's Table 4-3, carry 0-1 of a 5-bit adder.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 659.36 | - | 513.54 | - | 5.3 | - | 5.1 | - |
| n2 | rise | 1419.92 | 760.56 | 2085.46 | 1571.92 | 11.1 | 5.8 | 10.6 | 5.5 |
| n3 | rise | 2186.62 | 766.70 | 4619.51 | 2534.05 | 16.9 | 5.8 | 16.3 | 5.7 |
| n4 | rise | 2944.40 | 757.78 | 7767.50 | 3147.99 | 22.8 | 5.9 | 21.9 | 5.6 |

The table below gives fa_2x4 with a falling input.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 283.37 | - | 2765.88 | - |  | | |  |
| n2 | fall | 610.20 | 326.83 | 11647.11 | 8881.23 |  | | |  |
| n3 | fall | 934.75 | 324.55 | 27633.31 | 15986.20 |  | | |  |
| n4 | fall | 1252.67 | 317.92 | 51201.15 | 23567.84 |  | | |  |

## 4. Composed predictions

The deliverable's linear rule extrapolates the short chain (its first k outputs, k = ceil(n/2) and at least 3) to the whole chain: each output past k adds the last increment of mu and lambda of its own edge within the short chain. Its predicted CDF at the last output is judged against the solver's samples of the whole chain by the average deviation, failures as the CDF's defect, and gated at 0.05. The variance-additive rule (stage means and variances summed, mu^3/lambda as the variance) and the linear rule on the shifted IG's gamma, mu and lambda are printed beside it and gate nothing. Each prediction is also judged against the ngspice samples, beside the median figure of its own CDF against as many of its own draws, the sampling floor of a CDF not fitted to the sample. On a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged is printed last.

| chain | input | rule | gamma | mu | lambda | against solver samples | against ngspice samples (floor) | gate |
|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | linear | 0 | 410.08 | 11683.73 | 0.0408 | 0.1064 (0.0395) | pass |
| inv_2x7 | rise | variance-additive | 0 | 410.08 | 36941.38 | 0.0520 | 0.1184 (0.0389) | comparison |
| inv_2x7 | rise | shifted IG, linear | -7.61 | 417.69 | 11570.15 | 0.0455 | 0.1077 (0.0395) | comparison |
| inv_2x7 | rise | linear, increments exchanged | 0 | 438.49 | 13778.48 | 0.0935 | 0.0405 (0.0395) | comparison |
| inv_2x7 | fall | linear | 0 | 475.03 | 16241.93 | 0.0331 | 0.0405 (0.0389) | pass |
| inv_2x7 | fall | variance-additive | 0 | 475.03 | 49554.47 | 0.0584 | 0.0674 (0.0383) | comparison |
| inv_2x7 | fall | shifted IG, linear | 67.14 | 407.90 | 10752.08 | 0.0312 | 0.0389 (0.0398) | comparison |
| inv_2x7 | fall | linear, increments exchanged | 0 | 447.52 | 15394.18 | 0.1263 | 0.1193 (0.0389) | comparison |
| and2_4x5 | rise | linear | 0 | 1047.98 | 14246.00 | 0.0306 | 0.0264 (0.0395) | pass |
| and2_4x5 | rise | variance-additive | 0 | 1047.98 | 18310.98 | 0.0199 | 0.0234 (0.0397) | comparison |
| and2_4x5 | rise | shifted IG, linear | 228.12 | 819.86 | 6529.16 | 0.0292 | 0.0281 (0.0395) | comparison |
| and2_4x5 | fall | linear | 0 | 1551.05 | 47112.14 | 0.0255 | 0.0287 (0.0395) | pass |
| and2_4x5 | fall | variance-additive | 0 | 1551.05 | 85456.99 | 0.0245 | 0.0397 (0.0391) | comparison |
| and2_4x5 | fall | shifted IG, linear | -40.04 | 1591.09 | 49054.69 | 0.0283 | 0.0302 (0.0395) | comparison |
| fa_2x4 | rise | linear | 0 | 2953.33 | 7153.57 | 0.0203 | 0.0684 (0.0412) | pass |
| fa_2x4 | rise | variance-additive | 0 | 2953.33 | 6872.49 | 0.0211 | 0.0643 (0.0413) | comparison |
| fa_2x4 | rise | shifted IG, linear | 263.20 | 2690.12 | 4835.53 | 0.0163 | 0.0584 (0.0403) | comparison |
| fa_2x4 | fall | linear | 0 | 1259.30 | 43619.50 | 0.0128 | 0.0468 (0.0388) | pass |
| fa_2x4 | fall | variance-additive | 0 | 1259.30 | 58517.57 | 0.0152 | 0.0549 (0.0391) | comparison |
| fa_2x4 | fall | shifted IG, linear | -275.09 | 1534.38 | 80262.11 | 0.0137 | 0.0497 (0.0390) | comparison |

The linear rule passes on 6 of 6 chain edges, the worst at 0.0408 (inv_2x7, rise input).
With the rising and falling increments exchanged it misses on 2 of 2 edges of the chains whose outputs alternate.

## 5. Cost

A composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at 100 points, timed over 10000 repetitions. It does not include the short chain's own Monte Carlo, which here is the first k outputs of the same chain Monte Carlo. The chain Monte Carlo's cost is the ngspice step's wall time times its threads, and the solver's summed time per sample. The deliverable claims a ratio of at least 10,000.

| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |
|---|---|---|---|---|---|---|
| inv_2x7 | rise | 2.75e-5 | 183.1, 50 | 6.648e6 | 103.9, 1000 | 3.772e6 |
| inv_2x7 | fall | 2.78e-5 | 183.1, 50 | 6.584e6 | 103.9, 1000 | 3.736e6 |
| and2_4x5 | rise | 2.65e-5 | 398.6, 50 | 1.501e7 | 195.7, 1000 | 7.370e6 |
| and2_4x5 | fall | 2.78e-5 | 398.6, 50 | 1.433e7 | 195.7, 1000 | 7.036e6 |
| fa_2x4 | rise | 2.32e-5 | 3424.5, 50 | 1.474e8 | 734.3, 1000 | 3.161e7 |
| fa_2x4 | fall | 2.80e-5 | 3424.5, 50 | 1.225e8 | 734.3, 1000 | 2.626e7 |

The table below gives each chain's steps in wall seconds on 6 threads. A deck served from the ngspice cache costs nothing, so a step whose decks all came from it has no cost of its own.

| chain | nominal | ngspice samples | draw record | replay | solver samples | decks simulated | decks from the cache |
|---|---|---|---|---|---|---|---|
| inv_2x7 | 10.5 | 30.5 | 71.9 | 0.9 | 18.0 | 14 | 0 |
| and2_4x5 | 23.0 | 66.4 | 91.0 | 2.2 | 33.8 | 15 | 0 |
| fa_2x4 | 27.4 | 570.8 | 212.8 | 8.1 | 122.9 | 17 | 0 |

## 6. Plots

Each plot shows the empirical CDFs of the solver's and ngspice's samples of the last output and the three predictions, each scaled by the share of the solver's samples that switched. The table lists them.

| chain | input | plot |
|---|---|---|
| inv_2x7 | rise | [chains_0v30/inv_2x7_rise.svg](chains_0v30/inv_2x7_rise.svg) |
| inv_2x7 | fall | [chains_0v30/inv_2x7_fall.svg](chains_0v30/inv_2x7_fall.svg) |
| and2_4x5 | rise | [chains_0v30/and2_4x5_rise.svg](chains_0v30/and2_4x5_rise.svg) |
| and2_4x5 | fall | [chains_0v30/and2_4x5_fall.svg](chains_0v30/and2_4x5_fall.svg) |
| fa_2x4 | rise | [chains_0v30/fa_2x4_rise.svg](chains_0v30/fa_2x4_rise.svg) |
| fa_2x4 | fall | [chains_0v30/fa_2x4_fall.svg](chains_0v30/fa_2x4_fall.svg) |
