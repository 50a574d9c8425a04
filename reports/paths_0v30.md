# Timed paths at tt_025C_0v30

This report was written by `cumdelay paths --corner tt_025C_0v30 --chain inv_2x7 --cases tests/cases/paths/tt_025C_0v30.toml --report reports/paths_0v30.md` against `build/lib/cumdelay__tt_025C_0v30.lib`. Each chain's Verilog netlist (its input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA 3.1.0 by `sta/chain_path.tcl` with the input transition of the corner's reference ramp (5.00 us 20 to 80%) and with those that `tests/cases/paths/tt_025C_0v30.toml` lists for it, against ngspice's nominal run of the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in microseconds.

## 1. Nominal paths

OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% crossing. The path must agree within 10% on each input edge; this is an accuracy gate. A chain whose cells the library does not hold has no path to time and stands on `signoff/pending` under `cumdelay:timed_paths:CHAIN/tt_025C_0v30`.

| chain | input transition | input | ngspice | OpenSTA | error | verdict |
|---|---|---|---|---|---|---|
| inv_2x7 | 5.00 | rise | 418.45 | 393.50 | -5.96% | pass |
| inv_2x7 | 5.00 | fall | 484.13 | 459.25 | -5.14% | pass |
| inv_2x7 | 1.00 | rise | 415.97 | 390.98 | -6.01% | pass |
| inv_2x7 | 1.00 | fall | 482.18 | 457.34 | -5.15% | pass |
| inv_2x7 | 15.00 | rise | 424.49 | 399.76 | -5.83% | pass |
| inv_2x7 | 15.00 | fall | 489.56 | 464.61 | -5.10% | pass |
| inv_2x7 | 40.00 | rise | 439.38 | 416.82 | -5.13% | pass |
| inv_2x7 | 40.00 | fall | 504.37 | 479.43 | -4.95% | pass |
| inv_2x7 | 100.00 | rise | 474.34 | 455.56 | -3.96% | pass |
| inv_2x7 | 100.00 | fall | 541.95 | 517.02 | -4.60% | pass |
| inv_2x7 | 200.00 | rise | 521.18 | 506.23 | -2.87% | pass |
| inv_2x7 | 200.00 | fall | 606.03 | 582.76 | -3.84% | pass |
| inv_2x7 | 350.00 | rise | 574.92 | 564.34 | -1.84% | pass |
| inv_2x7 | 350.00 | fall | 702.96 | 691.63 | -1.61% | pass |
| inv_2x7 | 500.00 | rise | 616.30 | 609.44 | -1.11% | pass |
| inv_2x7 | 500.00 | fall | 799.88 | 798.81 | -0.13% | pass |
| inv_2x7 | 700.00 | rise | 658.56 | 657.41 | -0.17% | pass |
| inv_2x7 | 700.00 | fall | 926.60 | 931.76 | +0.56% | pass |
| inv_2x7 | 1000.00 | rise | 702.99 | 712.25 | +1.32% | pass |
| inv_2x7 | 1000.00 | fall | 1101.83 | 1109.31 | +0.68% | pass |

## 2. Statistical paths

OpenSTA in POCV normal mode (set before `read_liberty`) at quantile 3: its early and late arrivals at the last output, beside the chain Monte Carlo's quantiles at Phi(-3) and Phi(3) (the solver's samples of `cumdelay chain` from recorded draws, by linear interpolation between order statistics, so at 1,000 samples each rests on the two most extreme samples of its side) and the composed IG's quantiles (the deliverable's linear rule from the short chain, as gated in the chain report). Printed, not gated.

| chain | input | OpenSTA early | Monte Carlo Phi(-3) | composed IG Phi(-3) | OpenSTA nominal | Monte Carlo mean (solver, n) | ngspice mean (n) | composed IG Phi(3) | Monte Carlo Phi(3) | OpenSTA late |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2x7 | rise | 304.47 | 260.11 | 232.11 | 393.50 | 412.83 (1000 of 1000) | 430.20 (50) | 700.96 | 665.09 | 509.34 |
| inv_2x7 | fall | 361.43 | 323.45 | 282.50 | 459.25 | 478.01 (1000 of 1000) | 470.66 (50) | 776.91 | 692.88 | 584.39 |

OpenSTA's sigma of a path is the root-sum-of-squares of its stages' sigmas, each read from the stage's own table at the nominal slew and load and split into an early and a late side by the library's early and late tables, and it centres both sides on the nominal arrival. The chain's own spread differs in two ways that the table below measures. First, the chain's standard deviation over the solver's samples against the root-sum-of-squares of the standard deviations of each stage's increment over the same samples: the two are equal only where the increments are uncorrelated, and a chain's sd above the stage RSS means that they covary positively (a slow stage hands a slower slew to the next). Second, the IG's skew puts the chain's mean and its Phi(3) quantile above a normal's about the nominal, which the early and late sigmas only partly carry.

| chain | input | OpenSTA early sigma | OpenSTA late sigma | chain sd (solver) | stage RSS (solver) | ngspice sd (n) |
|---|---|---|---|---|---|---|
| inv_2x7 | rise | 29.67 | 38.62 | 62.63 | 44.02 | 61.05 (50) |
| inv_2x7 | fall | 32.61 | 41.71 | 66.59 | 47.68 | 60.29 (50) |
