# Mismatch threshold shift (delvto) per device size

This report was written by `cumdelay delvto --jobs 2`. Each size below ran in one ngspice deck of 25 instances of the kit's device under section `tt_mm` of the combined model library at 25 C (corner tt_025C_0v30), with seeds 1 to 20 each drawn by `setseed` and `reset` in the deck's control block, which gives 500 draws per size. The nominal delvto comes from one deck under section `tt` with one instance of each size. The sizes are those of the cells inv_2, nand2_1, and2_4, maj3_1, xor3_1, fa_2.

The table below gives, for each model and size, the number of draws, their mean and sample standard deviation (with n - 1), the standard error of that standard deviation (sd / sqrt(2 (n - 1)), for normal draws), the nominal delvto under `tt`, and the standard deviation that the cumdelay architecture gives in section 3, where it gives one. Values are in mV; W and L are in microns.

| model | W/L | draws | mean | standard deviation | standard error | nominal (tt) | architecture sd |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 500 | -1.79 | 58.16 | 1.84 | 0.00 | 54 |
| nfet_01v8 | 0.6/0.15 | 500 | -1.14 | 37.06 | 1.17 | 0.00 |  |
| nfet_01v8 | 0.64/0.15 | 500 | -1.06 | 34.37 | 1.09 | 0.00 |  |
| nfet_01v8 | 0.65/0.15 | 500 | -1.04 | 33.77 | 1.07 | 0.00 | 32.6 |
| pfet_01v8_hvt | 0.42/0.15 | 500 | -10.61 | 22.82 | 0.72 | -10.32 |  |
| pfet_01v8_hvt | 0.63/0.15 | 500 | -12.67 | 18.63 | 0.59 | -12.43 | 17 to 19 |
| pfet_01v8_hvt | 0.64/0.15 | 500 | -12.73 | 18.49 | 0.59 | -12.50 | 17 to 19 |
| pfet_01v8_hvt | 0.84/0.15 | 500 | -13.70 | 16.14 | 0.51 | -13.49 |  |
| pfet_01v8_hvt | 1/0.15 | 500 | -14.19 | 14.79 | 0.47 | -14.00 | 13.1 |

Every deck runs the same seeds in the same order, so the sizes draw from one random stream and their sampling errors move together rather than independently.

The kit's mismatch expression gives the standard deviation by hand for two sizes. For nfet_01v8 it is 3.356 mV / sqrt(W L) times the size factors (0.064 / L + 0.992), (0.245 / W + 0.965) and (0.056 / (W L) + 0.999); for pfet_01v8_hvt it is 5.5 mV / sqrt(W L), with W and L in microns. The table below sets them beside the draws.

| model | W/L | kit expression | draws | difference in standard errors |
|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | 32.19 | 33.77 | +1.5 |
| pfet_01v8_hvt | 1/0.15 | 14.20 | 14.79 | +1.3 |
