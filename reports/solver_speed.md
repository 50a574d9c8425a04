# Solver speed

This report was written by `cumdelay speed --report reports/solver_speed.md`. For each cell's first arc at the corner's reference transition and a load of four inv_2 inputs, one transient (both output edges) runs as a whole process on each engine, 3 times in turn, and the median wall time is given. The ngspice process loads the kit's models and runs the same deck as `cumdelay char`; the solver process reads the configuration and its device tables from the cache and runs the same stimulus.

| corner | cell | transition | load | ngspice | solver | ngspice / solver | solver steps and iterations |
|---|---|---|---|---|---|---|---|
| tt_025C_0v30 | inv_2 | 5e-6 s | 1.112e-14 F | 6.13 s | 0.69 s | 8.9 | steps 364 iterations 714 |
| tt_025C_0v30 | nand2_1 | 5e-6 s | 1.112e-14 F | 5.19 s | 0.68 s | 7.6 | steps 357 iterations 721 |
| tt_025C_1v80 | inv_2 | 5e-11 s | 1.645e-14 F | 5.05 s | 4.13 s | 1.2 | steps 299 iterations 775 |
| tt_025C_1v80 | nand2_1 | 5e-11 s | 1.645e-14 F | 5.68 s | 3.99 s | 1.4 | steps 306 iterations 883 |
