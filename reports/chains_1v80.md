# Chains at tt_025C_1v80

This report was written by `cumdelay chain --corner tt_025C_1v80 --chain inv_2x7 --samples 50 --solver-samples 1000 --report reports/chains_1v80.md` on 8 threads. Each chain is judged against its ngspice reference, seeds 1 to 200 of section `tt_mm`, whose crossing times and outcomes its chain step committed under `lib/release/tt_025C_1v80` (section 6 names each file and the command that ran it). inv_2x7 ran here on both engines, ngspice at seeds 1 to 50 in batched decks and the table-driven solver at seeds 1 to 1000 from the kit's own draws, and its solver figures are this run's. Every other chain's solver figures are the committed solver part of its chain step. Times are in picoseconds.

## 1. Chains

Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. The input is a ramp of 50.00 ps (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the input's 50% crossing to that output's. The table gives each chain with the nominal delay at its last output from the reference's nominal run and the window each sample starts from.

| chain | stages | driven through | side inputs | other outputs loaded by | devices | short chain | nominal, rising input | nominal, falling input | window |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | 7 | inv_2.A to Y | none | none | 32 | 4 of 7 | 184.54 | 203.71 | 8120.00 |

## 2. Verdict against 200 ngspice samples

The deciding prediction is the deliverable's linear rule on the plain IG of the solver's short chain (its first k outputs, k = ceil(n/2) and at least 3): each output past k adds the last increment of mu and lambda of its own edge within the short chain. The second fit is the solver's own plain IG at the last output. Both are judged against the ngspice reference's last output by the average deviation, a failed sample counting as the CDF's defect, and each is gated at 0.05. The sampling floor, the median figure of the prediction's own CDF against as many of its own draws, is printed in parentheses. An edge passes when both figures do; one that misses stands on `signoff/pending` under the key given, with its figures.

| chain | input | linear rule, solver increments (floor) | solver plain IG (floor) | ngspice failed | solver from | verdict | key |
|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 0.0860 (0.0211) | 0.0904 (0.0209) | 0 of 200 (0% to 1.8%) | this run | miss | `cumdelay:chains:inv_2x7/tt_025C_1v80/rise` |
| inv_2x7 | fall | 0.0461 (0.0209) | 0.0851 (0.0208) | 0 of 200 (0% to 1.8%) | this run | miss | `cumdelay:chains:inv_2x7/tt_025C_1v80/fall` |

Counted against ngspice, 0 of 2 chain edges pass.

## 3. Every prediction

The table below gives every prediction with its figures against the ngspice reference (200 samples), against the solver's own samples and against 50 ngspice samples. The linear rule on the ngspice reference's own increments is the deliverable's form. It is judged on the samples it was fitted to, so it flatters itself, gates nothing and has no floor. The variance-additive rule (stage means and variances summed, mu^3/lambda as the variance), the linear rule on the shifted IG's gamma, mu and lambda, and, on a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged are comparisons. A figure against the solver's own samples of a committed chain is the one its chain step computed when it ran. The 50 ngspice samples are this run's for a chain run here, tied pair by pair to the solver, and seeds 1 to 50 of the reference otherwise, and their floor is printed beside each figure; they gate nothing.

| chain | input | rule | gamma | mu | lambda | against 200 ngspice (floor) | against solver samples | against 50 ngspice (floor) | role |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | linear | 0 | 184.00 | 1015694.93 | 0.0860 (0.0211) | 0.0323 | 0.1050 (0.0402) | gated, miss |
| inv_2x7 | rise | solver plain IG | 0 | 184.03 | 1486608.99 | 0.0904 (0.0209) | 0.0055 | 0.1108 (0.0404) | gated, miss |
| inv_2x7 | rise | linear, ngspice increments | 0 | 184.74 | 990698.68 | 0.0467 | - | - | in sample |
| inv_2x7 | rise | variance-additive | 0 | 184.00 | 1611488.67 | 0.0961 (0.0209) | 0.0065 | 0.1166 (0.0404) | comparison |
| inv_2x7 | rise | shifted IG, linear | 51.15 | 132.85 | 276342.00 | 0.0892 (0.0208) | 0.0569 | 0.1011 (0.0397) | comparison |
| inv_2x7 | rise | linear, increments exchanged | 0 | 193.44 | 1187791.71 | 0.4962 (0.0211) | 0.4981 | 0.4927 (0.0403) | comparison |
| inv_2x7 | fall | linear | 0 | 203.35 | 1790805.29 | 0.0461 (0.0209) | 0.0407 | 0.0446 (0.0404) | gated, pass |
| inv_2x7 | fall | solver plain IG | 0 | 203.06 | 2364685.30 | 0.0851 (0.0208) | 0.0036 | 0.0702 (0.0405) | gated, miss |
| inv_2x7 | fall | linear, ngspice increments | 0 | 203.90 | 1841488.33 | 0.0475 | - | - | in sample |
| inv_2x7 | fall | variance-additive | 0 | 203.35 | 3005318.28 | 0.0436 (0.0207) | 0.0458 | 0.0490 (0.0405) | comparison |
| inv_2x7 | fall | shifted IG, linear | 151.63 | 51.73 | 26687.25 | 0.0535 (0.0208) | 0.0400 | 0.0481 (0.0396) | comparison |
| inv_2x7 | fall | linear, increments exchanged | 0 | 194.02 | 1522964.45 | 0.4996 (0.0209) | 0.4991 | 0.4998 (0.0404) | comparison |

## 4. Samples, outcomes, pairs and the regression check

Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its window runs again with the window doubled, up to 6 times, and is then censored at its window. The table gives the counts at the last output.

| chain | input | reference n | reference failed | reference censored | solver n | solver failed | solver censored |
|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| inv_2x7 | fall | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |

For a chain run here, the solver replays each of the 50 ngspice samples from its recorded draw in the window that sample ended with, and every stage output's crossing time on both edges must lie within 10% of ngspice's, an accuracy gate. The histogram counts pairs by their share of that bound in the bins [0.2, 0.4, 0.6, 0.8, 1.0] and above, and outcomes that differ are misses. The regression check judges the solver's linear prediction against the solver's own samples and is gated at 0.05, so that a change to the composition shows even where the ngspice reference is unchanged.

| chain | pairs | worst share (seed) | histogram | pair gate | regression, rising input | regression, falling input |
|---|---|---|---|---|---|---|
| inv_2x7 | 700 | 0.036 (42) | 700 0 0 0 0 0 | pass | 0.0323, pass | 0.0407, pass |

## 5. Trends of mu and lambda

The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output, censored samples included, of the solver's samples and of the ngspice reference. Each increment is the difference from the output before, kept apart for rising and falling outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed beside as comparisons.

The table below gives inv_2x7 with a rising input.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 25.37 | - | 12040.63 | - | 25.31 | 13451.19 |  | | |  |
| n2 | rise | 56.76 | 31.40 | 118841.40 | 106800.77 | 56.92 | 136088.94 |  | | |  |
| n3 | fall | 78.44 | 21.67 | 229373.39 | 110531.99 | 78.65 | 228638.11 |  | | |  |
| n4 | rise | 109.55 | 31.11 | 512002.17 | 282628.78 | 109.96 | 517119.23 |  | | |  |
| n5 | fall | 131.29 | 21.74 | 707343.29 | 195341.13 | 131.74 | 729967.04 |  | | |  |
| n6 | rise | 162.43 | 31.14 | 1174601.05 | 467257.76 | 163.07 | 1205551.73 |  | | |  |
| n7 | fall | 184.03 | 21.60 | 1486608.99 | 312007.94 | 184.70 | 1561977.41 |  | | |  |

The table below gives inv_2x7 with a falling input, beside the deliverable's Table 4-1, input 1-0.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 45.37 | - | 396413.95 | - | 45.45 | 433531.20 | 0.65 | - | 0.37 | - |
| n2 | fall | 66.61 | 21.24 | 366877.50 | -29536.46 | 66.74 | 361482.38 | 1.3 | 0.65 | 2.6 | 2.23 |
| n3 | rise | 97.70 | 31.08 | 758799.39 | 391921.89 | 97.99 | 689414.80 | 2.3 | 1 | 2.4 | -0.2 |
| n4 | fall | 119.44 | 21.75 | 882880.45 | 124081.06 | 119.69 | 937519.15 | 3 | 0.7 | 4.5 | 2.1 |
| n5 | rise | 150.57 | 31.13 | 1380541.29 | 497660.85 | 151.02 | 1557304.30 | 4 | 1 | 4.8 | 0.3 |
| n6 | fall | 172.34 | 21.77 | 1665050.14 | 284508.85 | 172.73 | 1845182.92 | 4.7 | 0.7 | 6.4 | 1.6 |
| n7 | rise | 203.06 | 30.72 | 2364685.30 | 699635.16 | 203.60 | 2669290.62 | 5.5 | 0.8 | 6.6 | 0.2 |

## 6. Chain steps and cost

The table below gives each file of the chain steps, its state against the key that this build computes, the command that ran it and its wall time. A block of ngspice samples is keyed by what ngspice read (the decks, the netlists, the kit's files, the ngspice version and the seeds), and the solver part as the other release steps are.

| chain | file | state | command | wall seconds | threads |
|---|---|---|---|---|---|
| inv_2x7 | `lib/release/tt_025C_1v80/chain_inv_2x7.seeds_1-200.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_1v80 --step chain --chain inv_2x7 --samples 200 --block 1-200` | 37 | 8 |
| inv_2x7 | `lib/release/tt_025C_1v80/chain_inv_2x7.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_1v80 --step chain --chain inv_2x7 --samples 200` | 12 | 8 |

A composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at 100 points, timed over 10000 repetitions. It does not include the short chain's own Monte Carlo. The ngspice Monte Carlo's cost is the summed wall time of the reference's blocks times their threads, and the solver's the summed time per sample of the solver part. The deliverable claims a ratio of at least 10,000.

| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |
|---|---|---|---|---|---|---|
| inv_2x7 | rise | 8.53e-6 | 299.9, 200 | 3.518e7 | 90.5, 1000 | 1.061e7 |
| inv_2x7 | fall | 8.35e-6 | 299.9, 200 | 3.593e7 | 90.5, 1000 | 1.084e7 |

## 7. Plots

Each plot shows the empirical CDF of the ngspice reference's last output, and of the solver's samples where the chain ran here, with the deciding prediction, the second fit, the ngspice-increment rule and the variance-additive rule, each scaled by the share of the reference that did not fail. The table lists them.

| chain | input | plot |
|---|---|---|
| inv_2x7 | rise | [chains_1v80/inv_2x7_rise.svg](chains_1v80/inv_2x7_rise.svg) |
| inv_2x7 | fall | [chains_1v80/inv_2x7_fall.svg](chains_1v80/inv_2x7_fall.svg) |
