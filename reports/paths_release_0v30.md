# Timed paths at tt_025C_0v30

This report was written by `cumdelay --config config/release.toml --build build/release paths --corner tt_025C_0v30 --chain and2_4x5 --chain fa_2x4 --library build/release/lib/cumdelay__tt_025C_0v30.lib --report reports/paths_release_0v30.md` against `build/release/lib/cumdelay__tt_025C_0v30.lib`. Each chain's Verilog netlist (its input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA 3.1.0 by `sta/chain_path.tcl` with the input transition of the corner's reference ramp (5.00 us 20 to 80%), against ngspice's nominal run of the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in microseconds.

## 1. Nominal paths

OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% crossing. The path must agree within 10% on each input edge, or within the wider bound that a class of case paths gives with its reason below; this is an accuracy gate. A chain whose cells the library does not hold has no path to time and stands on `signoff/pending` under `cumdelay:timed_paths:CHAIN/tt_025C_0v30`.

| chain | input transition | input | ngspice | OpenSTA | error | bound | verdict |
|---|---|---|---|---|---|---|---|
| and2_4x5 | 5.00 | rise | 823.51 | 812.52 | -1.33% | 10% | pass |
| and2_4x5 | 5.00 | fall | 1527.96 | 1525.44 | -0.16% | 10% | pass |
| fa_2x4 | | both | | | | | not timed: build/release/lib/cumdelay__tt_025C_0v30.lib holds no sky130_fd_sc_hd__fa_2 |

## 2. Statistical paths

OpenSTA in POCV normal mode (set before `read_liberty`) at quantile 3: its early and late arrivals at the last output, beside the chain Monte Carlo's quantiles at Phi(-3) and Phi(3) (the solver's samples of `cumdelay chain` from recorded draws, by linear interpolation between order statistics, so at 1,000 samples each rests on the two most extreme samples of its side) and the composed IG's quantiles (the deliverable's linear rule from the short chain, as gated in the chain report). Printed, not gated.

| chain | input | OpenSTA early | Monte Carlo Phi(-3) | composed IG Phi(-3) | OpenSTA nominal | Monte Carlo mean (solver, n) | ngspice mean (n) | composed IG Phi(3) | Monte Carlo Phi(3) | OpenSTA late |
|---|---|---|---|---|---|---|---|---|---|---|
| and2_4x5 | rise | 609.73 | 570.97 | 462.06 | 812.52 | 1039.65 (1000 of 1000) | 1060.63 (50) | 2227.00 | 2264.14 | 2066.46 |
| and2_4x5 | fall | 1163.45 | 953.64 | 893.72 | 1525.44 | 1551.81 (1000 of 1000) | 1558.64 (50) | 2609.45 | 2384.20 | 2414.82 |

OpenSTA's sigma of a path is the root-sum-of-squares of its stages' sigmas, each read from the stage's own table at the nominal slew and load and split into an early and a late side by the library's early and late tables, and it centres both sides on the nominal arrival. The chain's own spread differs in two ways that the table below measures. First, the chain's standard deviation over the solver's samples against the root-sum-of-squares of the standard deviations of each stage's increment over the same samples: the two are equal only where the increments are uncorrelated, and a chain's sd above the stage RSS means that they covary positively (a slow stage hands a slower slew to the next). Second, the IG's skew puts the chain's mean and its Phi(3) quantile above a normal's about the nominal, which the early and late sigmas only partly carry.

| chain | input | OpenSTA early sigma | OpenSTA late sigma | chain sd (solver) | stage RSS (solver) | ngspice sd (n) |
|---|---|---|---|---|---|---|
| and2_4x5 | rise | 67.60 | 417.98 | 252.07 | 230.78 | 268.80 (50) |
| and2_4x5 | fall | 120.66 | 296.46 | 241.94 | 207.10 | 247.37 (50) |
