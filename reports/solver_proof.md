# Solver proof

This report was written by `cumdelay proof --corner tt_025C_0v30 --corner tt_025C_1v80 --report build/reports/solver_proof.md`. At every committed stimulus point of `tests/cases/proof/`, which lie off every arc's grid, the table-driven solver and ngspice simulate the same cell, sources and load, and both edges' delay and slew are compared. The histogram columns count points by error as a share of the allowed difference, in the bins 0.2, 0.4, 0.6, 0.8, 1 and above.

## 1. tt_025C_0v30

Corner tt_025C_0v30: 30 points per arc, solver against ngspice, bound 5% or 2 ps per point (85 s).

| cell | arc | quantity | worst error | at transition, load | share of bound | histogram | verdict |
|---|---|---|---|---|---|---|---|
| inv_2 | A | cell_rise | 0.05% | 2.672e-6 s, 5.469e-14 F | 0.01 | 30 0 0 0 0 0 | pass |
| inv_2 | A | cell_fall | 0.36% | 2.672e-6 s, 5.469e-14 F | 0.07 | 30 0 0 0 0 0 | pass |
| inv_2 | A | rise_transition | 0.06% | 3.949e-4 s, 1.164e-15 F | 0.01 | 30 0 0 0 0 0 | pass |
| inv_2 | A | fall_transition | 0.12% | 5.755e-5 s, 3.807e-15 F | 0.02 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | cell_rise | 0.04% | 5.919e-6 s, 4.334e-14 F | 0.01 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | cell_fall | 0.08% | 5.919e-6 s, 4.334e-14 F | 0.02 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | rise_transition | 0.06% | 3.949e-4 s, 1.164e-15 F | 0.01 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | fall_transition | 0.07% | 1.096e-4 s, 2.658e-15 F | 0.01 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | cell_rise | 0.06% | 5.919e-6 s, 4.334e-14 F | 0.01 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | cell_fall | 0.15% | 1.484e-6 s, 3.604e-14 F | 0.03 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | rise_transition | 0.13% | 3.949e-4 s, 1.164e-15 F | 0.03 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | fall_transition | 0.06% | 3.949e-4 s, 1.164e-15 F | 0.01 | 30 0 0 0 0 0 | pass |

The solver took 367 steps and 766 Newton iterations per transient on average.

The 7 inv_2 chain is driven by a ramp at the corner's reference transition and judged against 10%.

| quantity | ngspice | solver | error | verdict |
|---|---|---|---|---|
| cell_rise | 4.8413e-4 s | 4.8424e-4 s | 0.02% | pass |
| cell_fall | 4.1845e-4 s | 4.1854e-4 s | 0.02% | pass |
| rise_transition | 9.1944e-5 s | 9.1936e-5 s | 0.01% | pass |
| fall_transition | 3.1708e-5 s | 3.1727e-5 s | 0.06% | pass |

The chain transient took 973 steps and 2763 Newton iterations.

## 2. tt_025C_1v80

Corner tt_025C_1v80: 30 points per arc, solver against ngspice, bound 5% or 2 ps per point (75 s).

| cell | arc | quantity | worst error | at transition, load | share of bound | histogram | verdict |
|---|---|---|---|---|---|---|---|
| inv_2 | A | cell_rise | 0.63% | 1.060e-11 s, 2.704e-15 F | 0.08 | 30 0 0 0 0 0 | pass |
| inv_2 | A | cell_fall | 0.57% | 1.443e-9 s, 2.662e-15 F | 0.06 | 30 0 0 0 0 0 | pass |
| inv_2 | A | rise_transition | 1.32% | 1.401e-11 s, 5.218e-16 F | 0.06 | 30 0 0 0 0 0 | pass |
| inv_2 | A | fall_transition | 0.12% | 7.170e-10 s, 5.601e-16 F | 0.02 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | cell_rise | 0.41% | 1.060e-11 s, 2.704e-15 F | 0.08 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | cell_fall | 0.31% | 7.170e-10 s, 5.601e-16 F | 0.04 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | rise_transition | 0.31% | 9.255e-11 s, 1.260e-15 F | 0.05 | 30 0 0 0 0 0 | pass |
| nand2_1 | A | fall_transition | 0.12% | 4.074e-11 s, 4.001e-15 F | 0.02 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | cell_rise | 0.43% | 1.401e-11 s, 5.218e-16 F | 0.06 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | cell_fall | 0.29% | 1.060e-11 s, 2.704e-15 F | 0.05 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | rise_transition | 0.25% | 9.255e-11 s, 1.260e-15 F | 0.04 | 30 0 0 0 0 0 | pass |
| nand2_1 | B | fall_transition | 0.12% | 4.074e-11 s, 4.001e-15 F | 0.02 | 30 0 0 0 0 0 | pass |

The solver took 332 steps and 911 Newton iterations per transient on average.

The 7 inv_2 chain is driven by a ramp at the corner's reference transition and judged against 10%.

| quantity | ngspice | solver | error | verdict |
|---|---|---|---|---|
| cell_rise | 2.0371e-10 s | 2.0299e-10 s | 0.36% | pass |
| cell_fall | 1.8454e-10 s | 1.8398e-10 s | 0.30% | pass |
| rise_transition | 3.2647e-11 s | 3.2583e-11 s | 0.19% | pass |
| fall_transition | 1.4500e-11 s | 1.4337e-11 s | 1.13% | pass |

The chain transient took 932 steps and 2966 Newton iterations.

