# Chains at tt_025C_1v80

This report was written by `cumdelay chain --corner tt_025C_1v80 --samples 50 --solver-samples 1000 --report build/reports/chains_1v80.md` on 2 threads. Each chain ran in ngspice 45 at seeds 1 to 50 of section `tt_mm` in batched decks, and on the table-driven solver at seeds 1 to 1000 from the kit's own draws, recorded by an ngspice operating-point deck of the whole chain. Times are in picoseconds.

## 1. Chains

Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. The input is a ramp of 50.00 ps (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the input's 50% crossing to that output's. The table gives each chain with its nominal delay at the last output and the window each sample starts from.

| chain | stages | driven through | side inputs | other outputs loaded by | devices | short chain | nominal, rising input | nominal, falling input | window |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | 7 | inv_2.A to Y | none | none | 32 | 4 of 7 | 184.54 | 203.71 | 8120.00 |

## 2. Samples, outcomes and pairs

Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its window runs again with the window doubled, up to 6 times, and is then censored at its window. The solver replays each ngspice sample from its recorded draw in the window that sample ended with, and every stage output's crossing time on both edges must lie within 10% of ngspice's. The histogram counts pairs by their share of that bound in the bins [0.2, 0.4, 0.6, 0.8, 1.0] and above; outcomes that differ are misses.

| chain | input | ngspice n | ngspice failed | ngspice censored | solver n | solver failed | solver censored | pairs | worst share (seed) | histogram | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | 700 | 0.036 (42) | 700 0 0 0 0 0 | pass |
| inv_2x7 | fall | 50 | 0 of 50 (0% to 7.1%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 | both edges above | | |  |

## 3. Trends of mu and lambda

The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output of the solver's samples, censored samples included. Each increment is the difference from the output before, kept apart for rising and falling outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed beside as comparisons.

The table below gives inv_2x7 with a rising input.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 25.37 | - | 12040.63 | - |  | | |  |
| n2 | rise | 56.76 | 31.40 | 118841.40 | 106800.77 |  | | |  |
| n3 | fall | 78.44 | 21.67 | 229373.39 | 110531.99 |  | | |  |
| n4 | rise | 109.55 | 31.11 | 512002.17 | 282628.78 |  | | |  |
| n5 | fall | 131.29 | 21.74 | 707343.29 | 195341.13 |  | | |  |
| n6 | rise | 162.43 | 31.14 | 1174601.05 | 467257.76 |  | | |  |
| n7 | fall | 184.03 | 21.60 | 1486608.99 | 312007.94 |  | | |  |

The table below gives inv_2x7 with a falling input, beside the deliverable's Table 4-1, input 1-0.

| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 45.37 | - | 396413.95 | - | 0.65 | - | 0.37 | - |
| n2 | fall | 66.61 | 21.24 | 366877.50 | -29536.46 | 1.3 | 0.65 | 2.6 | 2.23 |
| n3 | rise | 97.70 | 31.08 | 758799.39 | 391921.89 | 2.3 | 1 | 2.4 | -0.2 |
| n4 | fall | 119.44 | 21.75 | 882880.45 | 124081.06 | 3 | 0.7 | 4.5 | 2.1 |
| n5 | rise | 150.57 | 31.13 | 1380541.29 | 497660.85 | 4 | 1 | 4.8 | 0.3 |
| n6 | fall | 172.34 | 21.77 | 1665050.14 | 284508.85 | 4.7 | 0.7 | 6.4 | 1.6 |
| n7 | rise | 203.06 | 30.72 | 2364685.30 | 699635.16 | 5.5 | 0.8 | 6.6 | 0.2 |

## 4. Composed predictions

The deliverable's linear rule extrapolates the short chain (its first k outputs, k = ceil(n/2) and at least 3) to the whole chain: each output past k adds the last increment of mu and lambda of its own edge within the short chain. Its predicted CDF at the last output is judged against the solver's samples of the whole chain by the average deviation, failures as the CDF's defect, and gated at 0.05. The variance-additive rule (stage means and variances summed, mu^3/lambda as the variance) and the linear rule on the shifted IG's gamma, mu and lambda are printed beside it and gate nothing. Each prediction is also judged against the ngspice samples, beside the median figure of its own CDF against as many of its own draws, the sampling floor of a CDF not fitted to the sample. On a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged is printed last.

| chain | input | rule | gamma | mu | lambda | against solver samples | against ngspice samples (floor) | gate |
|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | linear | 0 | 184.00 | 1015694.93 | 0.0323 | 0.1050 (0.0402) | pass |
| inv_2x7 | rise | variance-additive | 0 | 184.00 | 1611488.67 | 0.0065 | 0.1166 (0.0404) | comparison |
| inv_2x7 | rise | shifted IG, linear | 51.15 | 132.85 | 276342.00 | 0.0569 | 0.1011 (0.0397) | comparison |
| inv_2x7 | rise | linear, increments exchanged | 0 | 193.44 | 1187791.71 | 0.4981 | 0.4927 (0.0403) | comparison |
| inv_2x7 | fall | linear | 0 | 203.35 | 1790805.29 | 0.0407 | 0.0446 (0.0404) | pass |
| inv_2x7 | fall | variance-additive | 0 | 203.35 | 3005318.28 | 0.0458 | 0.0490 (0.0405) | comparison |
| inv_2x7 | fall | shifted IG, linear | 151.63 | 51.73 | 26687.25 | 0.0400 | 0.0481 (0.0396) | comparison |
| inv_2x7 | fall | linear, increments exchanged | 0 | 194.02 | 1522964.45 | 0.4991 | 0.4998 (0.0404) | comparison |

The linear rule passes on 2 of 2 chain edges, the worst at 0.0407 (inv_2x7, fall input).
With the rising and falling increments exchanged it misses on 2 of 2 edges of the chains whose outputs alternate.

## 5. Cost

A composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at 100 points, timed over 10000 repetitions. It does not include the short chain's own Monte Carlo, which here is the first k outputs of the same chain Monte Carlo. The chain Monte Carlo's cost is the ngspice step's wall time times its threads, and the solver's summed time per sample. The deliverable claims a ratio of at least 10,000.

| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |
|---|---|---|---|---|---|---|
| inv_2x7 | rise | 2.82e-5 | 180.1, 50 | 6.378e6 | 219.9, 1000 | 7.784e6 |
| inv_2x7 | fall | 2.81e-5 | 180.1, 50 | 6.404e6 | 219.9, 1000 | 7.816e6 |

The table below gives each chain's steps in wall seconds on 2 threads. A deck served from the ngspice cache costs nothing, so a step whose decks all came from it has no cost of its own.

| chain | nominal | ngspice samples | draw record | replay | solver samples | decks simulated | decks from the cache |
|---|---|---|---|---|---|---|---|
| inv_2x7 | 0.0 | 90.1 | 0.1 | 7.3 | 110.4 | 2 | 4 |

## 6. Plots

Each plot shows the empirical CDFs of the solver's and ngspice's samples of the last output and the three predictions, each scaled by the share of the solver's samples that switched. The table lists them.

| chain | input | plot |
|---|---|---|
| inv_2x7 | rise | [chains_1v80/inv_2x7_rise.svg](chains_1v80/inv_2x7_rise.svg) |
| inv_2x7 | fall | [chains_1v80/inv_2x7_fall.svg](chains_1v80/inv_2x7_fall.svg) |
