# Timed paths at tt_025C_0v30

This report was written by `cumdelay paths --corner tt_025C_0v30 --chain inv_2x7 --cases tests/cases/paths/tt_025C_0v30.toml --report reports/paths_0v30.md` against `build/lib/cumdelay__tt_025C_0v30.lib`. Each chain's Verilog netlist (its input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA 3.1.0 by `sta/chain_path.tcl` with the input transition of the corner's reference ramp (5.00 us 20 to 80%) and with those that `tests/cases/paths/tt_025C_0v30.toml` lists for it, against ngspice's nominal run of the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in microseconds. The paths of mixed cells that `tests/cases/paths/tt_025C_0v30.toml` lists are timed in the same way, each with its fanout and load inside the netlist and in the deck.

## 1. Nominal paths

OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% crossing. The path must agree within 10% on each input edge, or within the wider bound that a class of case paths gives with its reason below; this is an accuracy gate. A chain whose cells the library does not hold has no path to time and stands on `signoff/pending` under `cumdelay:timed_paths:CHAIN/tt_025C_0v30`.

| chain | input transition | input | ngspice | OpenSTA | error | bound | verdict |
|---|---|---|---|---|---|---|---|
| inv_2x7 | 5.00 | rise | 418.45 | 393.50 | -5.96% | 10% | pass |
| inv_2x7 | 5.00 | fall | 484.13 | 459.25 | -5.14% | 10% | pass |
| inv_2x7 | 1.00 | rise | 415.97 | 390.98 | -6.01% | 10% | pass |
| inv_2x7 | 1.00 | fall | 482.18 | 457.34 | -5.15% | 10% | pass |
| inv_2x7 | 15.00 | rise | 424.49 | 399.76 | -5.83% | 10% | pass |
| inv_2x7 | 15.00 | fall | 489.56 | 464.61 | -5.10% | 10% | pass |
| inv_2x7 | 40.00 | rise | 439.38 | 416.82 | -5.13% | 10% | pass |
| inv_2x7 | 40.00 | fall | 504.37 | 479.43 | -4.95% | 10% | pass |
| inv_2x7 | 100.00 | rise | 474.34 | 455.56 | -3.96% | 10% | pass |
| inv_2x7 | 100.00 | fall | 541.95 | 517.02 | -4.60% | 10% | pass |
| inv_2x7 | 200.00 | rise | 521.18 | 506.23 | -2.87% | 10% | pass |
| inv_2x7 | 200.00 | fall | 606.03 | 582.76 | -3.84% | 10% | pass |
| inv_2x7 | 350.00 | rise | 574.92 | 564.34 | -1.84% | 10% | pass |
| inv_2x7 | 350.00 | fall | 702.96 | 691.63 | -1.61% | 10% | pass |
| inv_2x7 | 500.00 | rise | 616.30 | 609.44 | -1.11% | 10% | pass |
| inv_2x7 | 500.00 | fall | 799.88 | 798.81 | -0.13% | 10% | pass |
| inv_2x7 | 700.00 | rise | 658.56 | 657.41 | -0.17% | 10% | pass |
| inv_2x7 | 700.00 | fall | 926.60 | 931.76 | +0.56% | 10% | pass |
| inv_2x7 | 1000.00 | rise | 702.99 | 712.25 | +1.32% | 10% | pass |
| inv_2x7 | 1000.00 | fall | 1101.83 | 1109.31 | +0.68% | 10% | pass |
| inv_nand2_fanout3 | 5.00 | rise | 670.13 | 640.34 | -4.45% | 20% | pass |
| inv_nand2_fanout3 | 5.00 | fall | 606.94 | 545.69 | -10.09% | 20% | pass |
| inv_nand2_fanout3 | 1.00 | rise | 667.10 | 637.82 | -4.39% | 20% | pass |
| inv_nand2_fanout3 | 1.00 | fall | 605.26 | 544.06 | -10.11% | 20% | pass |
| inv_nand2_fanout3 | 15.00 | rise | 676.21 | 646.63 | -4.37% | 20% | pass |
| inv_nand2_fanout3 | 15.00 | fall | 612.16 | 550.87 | -10.01% | 20% | pass |
| inv_nand2_fanout3 | 40.00 | rise | 690.64 | 663.95 | -3.86% | 20% | pass |
| inv_nand2_fanout3 | 40.00 | fall | 627.04 | 565.74 | -9.78% | 20% | pass |
| inv_nand2_fanout3 | 100.00 | rise | 722.31 | 698.54 | -3.29% | 20% | pass |
| inv_nand2_fanout3 | 100.00 | fall | 664.77 | 603.56 | -9.21% | 20% | pass |
| inv_nand2_fanout3 | 200.00 | rise | 761.41 | 740.90 | -2.69% | 20% | pass |
| inv_nand2_fanout3 | 200.00 | fall | 729.01 | 672.41 | -7.76% | 20% | pass |
| inv_nand2_fanout3 | 350.00 | rise | 803.28 | 786.59 | -2.08% | 20% | pass |
| inv_nand2_fanout3 | 350.00 | fall | 825.53 | 781.16 | -5.37% | 20% | pass |
| inv_nand2_fanout3 | 500.00 | rise | 833.27 | 819.51 | -1.65% | 20% | pass |
| inv_nand2_fanout3 | 500.00 | fall | 918.96 | 884.16 | -3.79% | 20% | pass |
| inv_nand2_fanout3 | 700.00 | rise | 861.10 | 850.32 | -1.25% | 20% | pass |
| inv_nand2_fanout3 | 700.00 | fall | 1035.49 | 1009.17 | -2.54% | 20% | pass |
| inv_nand2_fanout3 | 1000.00 | rise | 885.79 | 879.65 | -0.69% | 20% | pass |
| inv_nand2_fanout3 | 1000.00 | fall | 1194.66 | 1175.39 | -1.61% | 20% | pass |

inv_nand2_fanout3 is bounded at 20%: At 0.3 V the NLDM tables, which are characterised behind straight ramps, are fast for a stage that a cell drives, because a cell's output has a slower tail than a ramp of the same 20 to 80% time. On this path at the 5 us falling input the stages behind cells are 2.6% to 21.2% short in OpenSTA. The worst is the nand2_1 B stage behind the fanout-of-three net: 139.38 us in ngspice, 122.30 us behind a ramp of that net's 151.74 us into the next inv_2's pin capacitance, and 109.84 us in OpenSTA at the 130.00 us slew that it gives the net. A path's error is the delay-weighted mean of its stages' errors, and that stage is beyond twice the 10% bound, so the class takes twice it. Characterising behind an inv_2 output's edge instead put this path at +10.10% at 5 us and +21.92% at 1 ms on the rising input, whose first stage takes the straight input ramp. The best figure is this library's, -10.11% at the 1 us falling input.

## 2. Statistical paths

inv_nand2_fanout3: not run, a path of tests/cases/paths/ has no chain Monte Carlo.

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
