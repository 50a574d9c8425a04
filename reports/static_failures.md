# Static failures at the low-voltage corners

This report was written by `cumdelay --config config/release.toml --jobs 2 static --samples 200 --report reports/static_failures.md`, which ran ngspice in batch mode with one thread per run (version line `ngspice-45 : Circuit level simulation program`). Every corner takes the sections and settings of tt_025C_0v30 with its own supply and temperature. Each cell's nominal levels come from section `tt` and its samples from section `tt_mm` at seeds 1 to 200.

## 1. Method

One instance of each cell was simulated with its outputs unloaded and each input on a DC source at 0 V or the supply. Every draw took one operating point at every input vector. Each seed was drawn by `setseed` and `reset` in the deck's control block, with no seed option, 100 seeds to a deck. Every device's delvto was printed after each operating point and had to stay the same within a seed. An output that should be low fails where it lies above the low slew threshold (20% of the supply), and one that should be high fails where it lies below the high slew threshold (80%). Both thresholds come from the kit's hd Liberty header, and the expected level is the output's function, taken from the cell's transistors. A seed fails when any output fails at any input vector.

Input vectors are written as bits in the order of the cell's inputs, so 010 of maj3_1 is A = 0, B = 1 and C = 0, and 100 of fa_2 is A = 1, B = 0 and CIN = 0.

## 2. Nominal output levels

The table below gives each cell's worst nominal output level over all input vectors, as the share of the supply between the output and the rail it should hold. A cell past signoff's 10% logic level at a corner is marked (out) and is left out of that corner's libraries.

| cell | tt_n40C_0v25 | tt_n40C_0v30 | tt_n40C_0v35 | tt_025C_0v25 | tt_025C_0v30 | tt_025C_0v35 | tt_125C_0v25 | tt_125C_0v30 | tt_125C_0v35 |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | 37% (out) | 17% (out) | 4.6% | 0.3% | 0.07% | 0.01% | 0.2% | 0.08% | 0.03% |
| nand2_1 | 84% (out) | 87% (out) | 22% (out) | 0.6% | 0.1% | 0.02% | 1.0% | 0.3% | 0.1% |
| and2_4 | 50% (out) | 70% (out) | 4.7% | 0.3% | 0.07% | 0.01% | 0.2% | 0.08% | 0.03% |
| maj3_1 | 54% (out) | 77% (out) | 88% (out) | 0.4% | 0.07% | 0.01% | 0.2% | 0.08% | 0.03% |
| xor3_1 | 77% (out) | 43% (out) | 5.5% | 0.4% | 0.07% | 0.01% | 0.3% | 0.08% | 0.03% |
| fa_2 | 89% (out) | 99% (out) | 90% (out) | 0.4% | 0.07% | 0.01% | 0.2% | 0.08% | 0.03% |
| buf_2 | 41% (out) | 17% (out) | 4.7% | 0.3% | 0.07% | 0.01% | 0.2% | 0.08% | 0.03% |

The table below gives the input vector and output of each worst nominal level.

| cell | tt_n40C_0v25 | tt_n40C_0v30 | tt_n40C_0v35 | tt_025C_0v25 | tt_025C_0v30 | tt_025C_0v35 | tt_125C_0v25 | tt_125C_0v30 | tt_125C_0v35 |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | 0 Y | 0 Y | 0 Y | 0 Y | 0 Y | 0 Y | 1 Y | 1 Y | 1 Y |
| nand2_1 | 10 Y | 10 Y | 10 Y | 10 Y | 10 Y | 10 Y | 11 Y | 11 Y | 11 Y |
| and2_4 | 10 X | 10 X | 11 X | 11 X | 11 X | 11 X | 01 X | 01 X | 01 X |
| maj3_1 | 010 X | 010 X | 010 X | 101 X | 101 X | 101 X | 100 X | 100 X | 100 X |
| xor3_1 | 001 X | 001 X | 001 X | 001 X | 001 X | 001 X | 101 X | 101 X | 101 X |
| fa_2 | 010 SUM | 010 SUM | 000 SUM | 111 SUM | 111 SUM | 111 SUM | 000 SUM | 000 SUM | 000 SUM |
| buf_2 | 1 X | 1 X | 1 X | 1 X | 1 X | 1 X | 0 X | 0 X | 0 X |

## 3. Failed seeds

The table below gives the seeds of section `tt_mm` at which some output lay on the wrong side of its slew threshold, as k of n with the 95% Clopper-Pearson interval of the share.

| cell | tt_n40C_0v25 | tt_n40C_0v30 | tt_n40C_0v35 | tt_025C_0v25 | tt_025C_0v30 | tt_025C_0v35 | tt_125C_0v25 | tt_125C_0v30 | tt_125C_0v35 |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | 200 of 200 (98.2% to 100.0%) | 17 of 200 (5.0% to 13.3%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |
| nand2_1 | 200 of 200 (98.2% to 100.0%) | 200 of 200 (98.2% to 100.0%) | 112 of 200 (48.8% to 63.0%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |
| and2_4 | 200 of 200 (98.2% to 100.0%) | 197 of 200 (95.7% to 99.7%) | 30 of 200 (10.4% to 20.7%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |
| maj3_1 | 200 of 200 (98.2% to 100.0%) | 200 of 200 (98.2% to 100.0%) | 182 of 200 (86.1% to 94.6%) | 1 of 200 (0.01% to 2.8%) | 1 of 200 (0.01% to 2.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |
| xor3_1 | 200 of 200 (98.2% to 100.0%) | 199 of 200 (97.2% to 100.0%) | 11 of 200 (2.8% to 9.6%) | 1 of 200 (0.01% to 2.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |
| fa_2 | 200 of 200 (98.2% to 100.0%) | 200 of 200 (98.2% to 100.0%) | 200 of 200 (98.2% to 100.0%) | 2 of 200 (0.12% to 3.6%) | 1 of 200 (0.01% to 2.8%) | 0 of 200 (0% to 1.8%) | 36 of 200 (12.9% to 24.0%) | 5 of 200 (0.82% to 5.7%) | 0 of 200 (0% to 1.8%) |
| buf_2 | 200 of 200 (98.2% to 100.0%) | 58 of 200 (22.8% to 35.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) | 0 of 200 (0% to 1.8%) |

## 4. Failing vectors

The table below gives, for each cell and corner with a failed seed, every input vector at which a seed failed and the number of such seeds. For a cell of two outputs the count is given per output.

| corner | cell | failed seeds | vectors (seeds) |
|---|---|---|---|
| tt_n40C_0v25 | inv_2 | 200 of 200 | 0 (200) |
| tt_n40C_0v25 | nand2_1 | 200 of 200 | 10 (195), 11 (13) |
| tt_n40C_0v25 | and2_4 | 200 of 200 | 10 (181), 11 (200) |
| tt_n40C_0v25 | maj3_1 | 200 of 200 | 000 (15), 001 (180), 010 (199), 011 (200), 100 (15), 101 (200), 110 (200), 111 (200) |
| tt_n40C_0v25 | xor3_1 | 200 of 200 | 000 (127), 001 (200), 010 (200), 011 (127), 100 (200), 101 (129), 110 (127), 111 (200) |
| tt_n40C_0v25 | fa_2 | 200 of 200 | 000 (COUT 8, SUM 145), 001 (COUT 196, SUM 200), 010 (COUT 190, SUM 200), 011 (COUT 200, SUM 192), 100 (COUT 8, SUM 200), 101 (COUT 200, SUM 194), 110 (COUT 200, SUM 24), 111 (COUT 200, SUM 200) |
| tt_n40C_0v25 | buf_2 | 200 of 200 | 0 (7), 1 (200) |
| tt_n40C_0v30 | inv_2 | 17 of 200 | 0 (17) |
| tt_n40C_0v30 | nand2_1 | 200 of 200 | 10 (200) |
| tt_n40C_0v30 | and2_4 | 197 of 200 | 10 (195), 11 (24) |
| tt_n40C_0v30 | maj3_1 | 200 of 200 | 001 (160), 010 (199), 011 (93), 101 (136), 110 (119), 111 (69) |
| tt_n40C_0v30 | xor3_1 | 199 of 200 | 000 (30), 001 (197), 010 (186), 011 (26), 100 (153), 101 (31), 110 (28), 111 (116) |
| tt_n40C_0v30 | fa_2 | 200 of 200 | 000 (SUM 170), 001 (COUT 193, SUM 185), 010 (COUT 181, SUM 198), 011 (COUT 71, SUM 188), 100 (SUM 138), 101 (COUT 121, SUM 190), 110 (COUT 127, SUM 6), 111 (COUT 55, SUM 139) |
| tt_n40C_0v30 | buf_2 | 58 of 200 | 1 (58) |
| tt_n40C_0v35 | nand2_1 | 112 of 200 | 10 (112) |
| tt_n40C_0v35 | and2_4 | 30 of 200 | 10 (30) |
| tt_n40C_0v35 | maj3_1 | 182 of 200 | 001 (11), 010 (179), 101 (21) |
| tt_n40C_0v35 | xor3_1 | 11 of 200 | 001 (11), 010 (1) |
| tt_n40C_0v35 | fa_2 | 200 of 200 | 000 (SUM 177), 001 (COUT 130, SUM 25), 010 (COUT 52, SUM 110), 011 (SUM 152), 100 (SUM 13), 101 (COUT 1, SUM 79), 110 (COUT 11, SUM 2), 111 (SUM 13) |
| tt_025C_0v25 | maj3_1 | 1 of 200 | 010 (1) |
| tt_025C_0v25 | xor3_1 | 1 of 200 | 001 (1) |
| tt_025C_0v25 | fa_2 | 2 of 200 | 010 (SUM 1), 100 (SUM 1), 111 (SUM 1) |
| tt_025C_0v30 | maj3_1 | 1 of 200 | 010 (1) |
| tt_025C_0v30 | fa_2 | 1 of 200 | 100 (SUM 1) |
| tt_125C_0v25 | fa_2 | 36 of 200 | 001 (SUM 2), 010 (SUM 4), 011 (COUT 1, SUM 1), 100 (SUM 1), 101 (COUT 3, SUM 1), 110 (COUT 4, SUM 3), 111 (SUM 26) |
| tt_125C_0v30 | fa_2 | 5 of 200 | 001 (SUM 1), 100 (SUM 1), 111 (SUM 4) |

## 5. Run

The run took 1957 s of wall time on 2 threads over 189 decks, of which 189 were simulated and 0 were served from the ngspice cache of an earlier run of the same deck text. The levels of every draw are written into the build folder as `static/static_failures.json`.
