# Chains at tt_025C_0v30

This report was written by `cumdelay chain --corner tt_025C_0v30 --chain inv_2x7 --committed --samples 50 --solver-samples 1000 --report reports/chains_0v30.md` on 8 threads. Each chain is judged against its ngspice reference, seeds 1 to 200 of section `tt_mm`, whose crossing times and outcomes its chain step committed under `lib/release/tt_025C_0v30` (section 6 names each file and the command that ran it). inv_2x7 ran here on both engines, ngspice at seeds 1 to 50 in batched decks and the table-driven solver at seeds 1 to 1000 from the kit's own draws, and its solver figures are this run's. Every other chain's solver figures are the committed solver part of its chain step. Times are in microseconds.

## 1. Chains

Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. The input is a ramp of 5.00 us (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the input's 50% crossing to that output's. The table gives each chain with the nominal delay at its last output from the reference's nominal run and the window each sample starts from.

| chain | stages | driven through | side inputs | other outputs loaded by | devices | short chain | nominal, rising input | nominal, falling input | window |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | 7 | inv_2.A to Y | none | none | 32 | 4 of 7 | 418.45 | 484.13 | 3360.00 |
| and2_4x5 | 5 | and2_4.A to X | B=1 | none | 72 | 3 of 5 | 823.50 | 1527.96 | 4800.00 |
| fa_2x4 | 4 | fa_2.CIN to COUT | A=1 B=0 | SUM: inv_2 | 176 | 3 of 4 | 1257.96 | 1164.11 | 3840.00 |

## 2. Verdict against 200 ngspice samples

The deciding prediction is the deliverable's linear rule on the plain IG of the solver's short chain (its first k outputs, k = ceil(n/2) and at least 3): each output past k adds the last increment of mu and lambda of its own edge within the short chain. The second fit is the solver's own plain IG at the last output. Both are judged against the ngspice reference's last output by the average deviation, a failed sample counting as the CDF's defect, and each is gated at 0.05. The sampling floor, the median figure of the prediction's own CDF against as many of its own draws, is printed in parentheses. An edge passes when both figures do; one that misses stands on `signoff/pending` under the key given, with its figures.

| chain | input | linear rule, solver increments (floor) | solver plain IG (floor) | ngspice failed | solver from | verdict | key |
|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 0.0621 (0.0202) | 0.0334 (0.0204) | 0 of 200 (0% to 1.8%) | this run | miss | `cumdelay:chains:inv_2x7/tt_025C_0v30/rise` |
| inv_2x7 | fall | 0.0347 (0.0204) | 0.0186 (0.0202) | 0 of 200 (0% to 1.8%) | this run | pass | `cumdelay:chains:inv_2x7/tt_025C_0v30/fall` |
| and2_4x5 | rise | 0.0292 (0.0203) | 0.0131 (0.0206) | 0 of 200 (0% to 1.8%) | committed, `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain and2_4x5 --samples 200` | pass | `cumdelay:chains:and2_4x5/tt_025C_0v30/rise` |
| and2_4x5 | fall | 0.0268 (0.0202) | 0.0097 (0.0202) | 0 of 200 (0% to 1.8%) | committed, `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain and2_4x5 --samples 200` | pass | `cumdelay:chains:and2_4x5/tt_025C_0v30/fall` |
| fa_2x4 | rise | 0.0218 (0.0193) | 0.0260 (0.0195) | 0 of 200 (0% to 1.8%) | committed, `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain fa_2x4 --samples 200` | pass | `cumdelay:chains:fa_2x4/tt_025C_0v30/rise` |
| fa_2x4 | fall | 0.0343 (0.0204) | 0.0264 (0.0202) | 0 of 200 (0% to 1.8%) | committed, `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain fa_2x4 --samples 200` | pass | `cumdelay:chains:fa_2x4/tt_025C_0v30/fall` |

Counted against ngspice, 5 of 6 chain edges pass.

## 3. Every prediction

The table below gives every prediction with its figures against the ngspice reference (200 samples), against the solver's own samples and against 50 ngspice samples. The linear rule on the ngspice reference's own increments is the deliverable's form. It is judged on the samples it was fitted to, so it flatters itself, gates nothing and has no floor. The variance-additive rule (stage means and variances summed, mu^3/lambda as the variance), the linear rule on the shifted IG's gamma, mu and lambda, and, on a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged are comparisons. A figure against the solver's own samples of a committed chain is the one its chain step computed when it ran. The 50 ngspice samples are this run's for a chain run here, tied pair by pair to the solver, and seeds 1 to 50 of the reference otherwise, and their floor is printed beside each figure; they gate nothing.

| chain | input | rule | gamma | mu | lambda | against 200 ngspice (floor) | against solver samples | against 50 ngspice (floor) | role |
|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | linear | 0 | 410.08 | 11683.73 | 0.0621 (0.0202) | 0.0408 | 0.1064 (0.0395) | gated, miss |
| inv_2x7 | rise | solver plain IG | 0 | 412.83 | 17724.30 | 0.0334 (0.0204) | 0.0076 | 0.0901 (0.0388) | gated, pass |
| inv_2x7 | rise | linear, ngspice increments | 0 | 415.97 | 12205.97 | 0.0483 | - | - | in sample |
| inv_2x7 | rise | variance-additive | 0 | 410.08 | 36941.38 | 0.0554 (0.0202) | 0.0520 | 0.1184 (0.0389) | comparison |
| inv_2x7 | rise | shifted IG, linear | -7.61 | 417.69 | 11570.15 | 0.0657 (0.0201) | 0.0455 | 0.1077 (0.0395) | comparison |
| inv_2x7 | rise | linear, increments exchanged | 0 | 438.49 | 13778.48 | 0.0746 (0.0202) | 0.0935 | 0.0405 (0.0395) | comparison |
| inv_2x7 | fall | linear | 0 | 475.03 | 16241.93 | 0.0347 (0.0204) | 0.0331 | 0.0405 (0.0389) | gated, pass |
| inv_2x7 | fall | solver plain IG | 0 | 478.01 | 24444.33 | 0.0186 (0.0202) | 0.0045 | 0.0282 (0.0390) | gated, pass |
| inv_2x7 | fall | linear, ngspice increments | 0 | 469.28 | 16059.53 | 0.0406 | - | - | in sample |
| inv_2x7 | fall | variance-additive | 0 | 475.03 | 49554.47 | 0.0545 (0.0202) | 0.0584 | 0.0674 (0.0383) | comparison |
| inv_2x7 | fall | shifted IG, linear | 67.14 | 407.90 | 10752.08 | 0.0312 (0.0200) | 0.0312 | 0.0389 (0.0398) | comparison |
| inv_2x7 | fall | linear, increments exchanged | 0 | 447.52 | 15394.18 | 0.1109 (0.0204) | 0.1263 | 0.1193 (0.0389) | comparison |
| and2_4x5 | rise | linear | 0 | 1047.98 | 14246.00 | 0.0292 (0.0203) | 0.0306 | 0.0264 (0.0395) | gated, pass |
| and2_4x5 | rise | solver plain IG | 0 | 1039.65 | 19744.90 | 0.0131 (0.0206) | 0.0126 | 0.0260 (0.0393) | gated, pass |
| and2_4x5 | rise | linear, ngspice increments | 0 | 1075.37 | 13245.77 | 0.0414 | - | - | in sample |
| and2_4x5 | rise | variance-additive | 0 | 1047.98 | 18310.95 | 0.0148 (0.0205) | 0.0199 | 0.0234 (0.0397) | comparison |
| and2_4x5 | rise | shifted IG, linear | 228.12 | 819.86 | 6529.15 | 0.0301 (0.0197) | 0.0292 | 0.0281 (0.0395) | comparison |
| and2_4x5 | fall | linear | 0 | 1551.05 | 47112.20 | 0.0268 (0.0202) | 0.0255 | 0.0287 (0.0395) | gated, pass |
| and2_4x5 | fall | solver plain IG | 0 | 1551.81 | 63308.20 | 0.0097 (0.0202) | 0.0059 | 0.0246 (0.0390) | gated, pass |
| and2_4x5 | fall | linear, ngspice increments | 0 | 1552.38 | 41844.67 | 0.0358 | - | - | in sample |
| and2_4x5 | fall | variance-additive | 0 | 1551.05 | 85457.27 | 0.0244 (0.0200) | 0.0245 | 0.0397 (0.0391) | comparison |
| and2_4x5 | fall | shifted IG, linear | -40.04 | 1591.09 | 49054.52 | 0.0295 (0.0202) | 0.0283 | 0.0302 (0.0395) | comparison |
| fa_2x4 | rise | linear | 0 | 2953.32 | 7153.56 | 0.0218 (0.0193) | 0.0203 | 0.0684 (0.0412) | gated, pass |
| fa_2x4 | rise | solver plain IG | 0 | 2944.40 | 7767.50 | 0.0260 (0.0195) | 0.0196 | 0.0760 (0.0400) | gated, pass |
| fa_2x4 | rise | linear, ngspice increments | 0 | 2863.12 | 6040.83 | 0.0233 | - | - | in sample |
| fa_2x4 | rise | variance-additive | 0 | 2953.33 | 6872.48 | 0.0214 (0.0193) | 0.0211 | 0.0643 (0.0413) | comparison |
| fa_2x4 | rise | shifted IG, linear | 263.20 | 2690.12 | 4835.53 | 0.0157 (0.0198) | 0.0163 | 0.0584 (0.0403) | comparison |
| fa_2x4 | fall | linear | 0 | 1259.30 | 43619.50 | 0.0343 (0.0204) | 0.0128 | 0.0468 (0.0388) | gated, pass |
| fa_2x4 | fall | solver plain IG | 0 | 1252.67 | 51201.10 | 0.0264 (0.0202) | 0.0053 | 0.0417 (0.0390) | gated, pass |
| fa_2x4 | fall | linear, ngspice increments | 0 | 1233.49 | 43872.72 | 0.0201 | - | - | in sample |
| fa_2x4 | fall | variance-additive | 0 | 1259.30 | 58517.58 | 0.0384 (0.0202) | 0.0152 | 0.0549 (0.0391) | comparison |
| fa_2x4 | fall | shifted IG, linear | -275.09 | 1534.39 | 80262.30 | 0.0372 (0.0202) | 0.0137 | 0.0497 (0.0390) | comparison |

## 4. Samples, outcomes, pairs and the regression check

Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its window runs again with the window doubled, up to 6 times, and is then censored at its window. The table gives the counts at the last output.

| chain | input | reference n | reference failed | reference censored | solver n | solver failed | solver censored |
|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| inv_2x7 | fall | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| and2_4x5 | rise | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| and2_4x5 | fall | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| fa_2x4 | rise | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |
| fa_2x4 | fall | 200 | 0 of 200 (0% to 1.8%) | 0 | 1000 | 0 of 1000 (0% to 0.37%) | 0 |

For a chain run here, the solver replays each of the 50 ngspice samples from its recorded draw in the window that sample ended with, and every stage output's crossing time on both edges must lie within 10% of ngspice's, an accuracy gate. The histogram counts pairs by their share of that bound in the bins [0.2, 0.4, 0.6, 0.8, 1.0] and above, and outcomes that differ are misses. The regression check judges the solver's linear prediction against the solver's own samples and is gated at 0.05, so that a change to the composition shows even where the ngspice reference is unchanged.

| chain | pairs | worst share (seed) | histogram | pair gate | regression, rising input | regression, falling input |
|---|---|---|---|---|---|---|
| inv_2x7 | 700 | 0.188 (16) | 700 0 0 0 0 0 | pass | 0.0408, pass | 0.0331, pass |

## 5. Trends of mu and lambda

The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output, censored samples included, of the solver's samples and of the ngspice reference. Each increment is the difference from the output before, kept apart for rising and falling outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed beside as comparisons.

The table below gives inv_2x7 with a rising input.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 10.53 | - | 51.88 | - | 10.07 | 58.85 |  | | |  |
| n2 | rise | 81.79 | 71.26 | 1294.22 | 1242.34 | 82.01 | 1432.96 |  | | |  |
| n3 | fall | 136.08 | 54.29 | 2534.23 | 1240.01 | 137.73 | 2466.38 |  | | |  |
| n4 | rise | 218.79 | 82.71 | 5868.98 | 3334.75 | 221.13 | 6302.75 |  | | |  |
| n5 | fall | 273.82 | 55.03 | 8149.90 | 2280.93 | 276.52 | 9716.52 |  | | |  |
| n6 | rise | 357.49 | 83.67 | 13748.16 | 5598.26 | 361.03 | 16210.56 |  | | |  |
| n7 | fall | 412.83 | 55.34 | 17724.30 | 3976.14 | 417.32 | 20160.43 |  | | |  |

The table below gives inv_2x7 with a falling input, beside the deliverable's Table 4-1, input 1-0.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 64.79 | - | 874.66 | - | 63.99 | 925.43 | 0.65 | - | 0.37 | - |
| n2 | fall | 118.44 | 53.65 | 1815.57 | 940.91 | 117.47 | 1873.75 | 1.3 | 0.65 | 2.6 | 2.23 |
| n3 | rise | 200.76 | 82.32 | 5039.95 | 3224.37 | 199.19 | 4803.32 | 2.3 | 1 | 2.4 | -0.2 |
| n4 | fall | 255.58 | 54.81 | 7416.57 | 2376.62 | 252.51 | 7501.85 | 3 | 0.7 | 4.5 | 2.1 |
| n5 | rise | 339.11 | 83.53 | 12547.14 | 5130.57 | 335.62 | 13018.96 | 4 | 1 | 4.8 | 0.3 |
| n6 | fall | 394.59 | 55.49 | 16336.79 | 3789.65 | 390.88 | 17082.75 | 4.7 | 0.7 | 6.4 | 1.6 |
| n7 | rise | 478.01 | 83.42 | 24444.33 | 8107.55 | 472.72 | 25944.80 | 5.5 | 0.8 | 6.6 | 0.2 |

The table below gives and2_4x5 with a rising input, beside the deliverable's Table 4-2, input 10-11.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 181.43 | - | 725.12 | - | 179.15 | 713.81 | 2.3 | - | 3.4 | - |
| n2 | rise | 392.57 | 211.14 | 3270.89 | 2545.77 | 388.66 | 3101.82 | 4.4 | 2.1 | 5.9 | 2.5 |
| n3 | rise | 611.04 | 218.47 | 6929.26 | 3658.37 | 617.56 | 6483.14 | 6.5 | 2.1 | 8.4 | 2.5 |
| n4 | rise | 827.32 | 216.28 | 12334.30 | 5405.04 | 845.83 | 10905.55 | 8.7 | 2.2 | 10.8 | 2.4 |
| n5 | rise | 1039.65 | 212.33 | 19744.90 | 7410.60 | 1057.93 | 17578.56 | 10.6 | 1.9 | 13.3 | 2.5 |

The table below gives and2_4x5 with a falling input, beside the deliverable's Table 4-2, input 11-01.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 268.29 | - | 2325.43 | - | 266.50 | 2391.57 | 1.9 | - | 3.4 | - |
| n2 | fall | 588.80 | 320.50 | 10530.80 | 8205.37 | 594.40 | 11044.20 | 4.4 | 2.5 | 5.3 | 1.9 |
| n3 | fall | 909.55 | 320.75 | 22724.60 | 12193.80 | 913.73 | 21311.03 | 6.3 | 1.9 | 8.2 | 2.9 |
| n4 | fall | 1227.07 | 317.52 | 40078.60 | 17354.00 | 1223.91 | 38179.91 | 8.4 | 2.2 | 10.6 | 2.4 |
| n5 | fall | 1551.81 | 324.74 | 63308.20 | 23229.60 | 1551.47 | 64426.93 | 10.6 | 2.2 | 12.9 | 2.3 |

The table below gives fa_2x4 with a rising input, beside the deliverable's Table 4-3, carry 0-1 of a 5-bit adder.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | rise | 659.36 | - | 513.54 | - | 610.99 | 532.46 | 5.3 | - | 5.1 | - |
| n2 | rise | 1419.92 | 760.56 | 2085.46 | 1571.92 | 1403.75 | 2192.77 | 11.1 | 5.8 | 10.6 | 5.5 |
| n3 | rise | 2186.62 | 766.70 | 4619.51 | 2534.05 | 2133.44 | 4116.80 | 16.9 | 5.8 | 16.3 | 5.7 |
| n4 | rise | 2944.40 | 757.78 | 7767.50 | 3147.99 | 2904.50 | 7268.33 | 22.8 | 5.9 | 21.9 | 5.6 |

The table below gives fa_2x4 with a falling input.

| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n1 | fall | 283.37 | - | 2765.88 | - | 285.65 | 2632.35 |  | | |  |
| n2 | fall | 610.20 | 326.83 | 11647.10 | 8881.22 | 601.63 | 11221.70 |  | | |  |
| n3 | fall | 934.75 | 324.55 | 27633.30 | 15986.20 | 917.56 | 27547.21 |  | | |  |
| n4 | fall | 1252.67 | 317.92 | 51201.10 | 23567.80 | 1234.07 | 57990.17 |  | | |  |

## 6. Chain steps and cost

The table below gives each file of the chain steps, its state against the key that this build computes, the command that ran it and its wall time. A block of ngspice samples is keyed by what ngspice read (the decks, the netlists, the kit's files, the ngspice version and the seeds), and the solver part as the other release steps are.

| chain | file | state | command | wall seconds | threads |
|---|---|---|---|---|---|
| inv_2x7 | `lib/release/tt_025C_0v30/chain_inv_2x7.seeds_1-200.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain inv_2x7 --samples 200 --block 1-200` | 43 | 8 |
| inv_2x7 | `lib/release/tt_025C_0v30/chain_inv_2x7.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain inv_2x7 --samples 200` | 7 | 8 |
| and2_4x5 | `lib/release/tt_025C_0v30/chain_and2_4x5.seeds_1-200.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain and2_4x5 --samples 200 --block 1-200` | 101 | 8 |
| and2_4x5 | `lib/release/tt_025C_0v30/chain_and2_4x5.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain and2_4x5 --samples 200` | 17 | 8 |
| fa_2x4 | `lib/release/tt_025C_0v30/chain_fa_2x4.seeds_1-100.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain fa_2x4 --samples 200 --block 1-100` | 543 | 8 |
| fa_2x4 | `lib/release/tt_025C_0v30/chain_fa_2x4.seeds_101-200.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain fa_2x4 --samples 200 --block 101-200` | 404 | 8 |
| fa_2x4 | `lib/release/tt_025C_0v30/chain_fa_2x4.json.gz` | Current | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step chain --chain fa_2x4 --samples 200` | 67 | 8 |

A composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at 100 points, timed over 10000 repetitions. It does not include the short chain's own Monte Carlo. The ngspice Monte Carlo's cost is the summed wall time of the reference's blocks times their threads, and the solver's the summed time per sample of the solver part. The deliverable claims a ratio of at least 10,000.

| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |
|---|---|---|---|---|---|---|
| inv_2x7 | rise | 1.29e-5 | 347.2, 200 | 2.684e7 | 53.3, 1000 | 4.121e6 |
| inv_2x7 | fall | 1.30e-5 | 347.2, 200 | 2.681e7 | 53.3, 1000 | 4.117e6 |
| and2_4x5 | rise | 1.27e-5 | 809.0, 200 | 6.373e7 | 134.4, 1000 | 1.059e7 |
| and2_4x5 | fall | 1.29e-5 | 809.0, 200 | 6.256e7 | 134.4, 1000 | 1.040e7 |
| fa_2x4 | rise | 1.16e-5 | 7569.2, 200 | 6.544e8 | 530.8, 1000 | 4.588e7 |
| fa_2x4 | fall | 1.30e-5 | 7569.2, 200 | 5.831e8 | 530.8, 1000 | 4.089e7 |

## 7. Plots

Each plot shows the empirical CDF of the ngspice reference's last output, and of the solver's samples where the chain ran here, with the deciding prediction, the second fit, the ngspice-increment rule and the variance-additive rule, each scaled by the share of the reference that did not fail. The table lists them.

| chain | input | plot |
|---|---|---|
| inv_2x7 | rise | [chains_0v30/inv_2x7_rise.svg](chains_0v30/inv_2x7_rise.svg) |
| inv_2x7 | fall | [chains_0v30/inv_2x7_fall.svg](chains_0v30/inv_2x7_fall.svg) |
| and2_4x5 | rise | [chains_0v30/and2_4x5_rise.svg](chains_0v30/and2_4x5_rise.svg) |
| and2_4x5 | fall | [chains_0v30/and2_4x5_fall.svg](chains_0v30/and2_4x5_fall.svg) |
| fa_2x4 | rise | [chains_0v30/fa_2x4_rise.svg](chains_0v30/fa_2x4_rise.svg) |
| fa_2x4 | fall | [chains_0v30/fa_2x4_fall.svg](chains_0v30/fa_2x4_fall.svg) |
