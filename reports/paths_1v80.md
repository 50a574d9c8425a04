# Timed paths at tt_025C_1v80

This report was written by `cumdelay paths --corner tt_025C_1v80 --cases tests/cases/paths/tt_025C_1v80.toml --report reports/paths_1v80.md` against `build/lib/cumdelay__tt_025C_1v80.lib`. Each chain's Verilog netlist (its input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA 3.1.0 by `sta/chain_path.tcl` with the input transition of the corner's reference ramp (50.00 ps 20 to 80%) and with those that `tests/cases/paths/tt_025C_1v80.toml` lists for it, against ngspice's nominal run of the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in picoseconds.

## 1. Nominal paths

OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% crossing. The path must agree within 10% on each input edge, or within the wider bound that a class of case paths gives with its reason below; this is an accuracy gate. A chain whose cells the library does not hold has no path to time and stands on `signoff/pending` under `cumdelay:timed_paths:CHAIN/tt_025C_1v80`.

| chain | input transition | input | ngspice | OpenSTA | error | bound | verdict |
|---|---|---|---|---|---|---|---|
| inv_2x7 | 50.00 | rise | 184.54 | 184.79 | +0.14% | 10% | pass |
| inv_2x7 | 50.00 | fall | 203.71 | 204.69 | +0.48% | 10% | pass |
| inv_2x7 | 10.00 | rise | 171.59 | 170.63 | -0.56% | 10% | pass |
| inv_2x7 | 10.00 | fall | 186.20 | 186.61 | +0.22% | 10% | pass |
| inv_2x7 | 23.05 | rise | 176.13 | 175.72 | -0.23% | 10% | pass |
| inv_2x7 | 23.05 | fall | 191.57 | 191.88 | +0.16% | 10% | pass |
| inv_2x7 | 53.13 | rise | 185.37 | 185.85 | +0.26% | 10% | pass |
| inv_2x7 | 53.13 | fall | 205.13 | 206.18 | +0.51% | 10% | pass |
| inv_2x7 | 87.80 | rise | 192.86 | 193.71 | +0.44% | 10% | pass |
| inv_2x7 | 87.80 | fall | 220.77 | 223.25 | +1.12% | 10% | pass |
| inv_2x7 | 122.47 | rise | 198.30 | 199.93 | +0.82% | 10% | pass |
| inv_2x7 | 122.47 | fall | 235.01 | 238.39 | +1.44% | 10% | pass |
| inv_2x7 | 202.39 | rise | 207.20 | 210.09 | +1.39% | 10% | pass |
| inv_2x7 | 202.39 | fall | 262.34 | 267.15 | +1.84% | 10% | pass |
| inv_2x7 | 282.31 | rise | 213.06 | 216.90 | +1.80% | 10% | pass |
| inv_2x7 | 282.31 | fall | 285.65 | 290.70 | +1.77% | 10% | pass |
| inv_2x7 | 466.53 | rise | 220.46 | 226.18 | +2.60% | 10% | pass |
| inv_2x7 | 466.53 | fall | 330.89 | 336.11 | +1.58% | 10% | pass |
| inv_2x7 | 650.74 | rise | 222.93 | 230.20 | +3.26% | 10% | pass |
| inv_2x7 | 650.74 | fall | 369.57 | 374.29 | +1.28% | 10% | pass |
| inv_2x7 | 863.06 | rise | 221.80 | 230.04 | +3.72% | 10% | pass |
| inv_2x7 | 863.06 | fall | 409.13 | 413.02 | +0.95% | 10% | pass |
| inv_2x7 | 1000.00 | rise | 219.56 | 228.19 | +3.93% | 10% | pass |
| inv_2x7 | 1000.00 | fall | 432.86 | 435.96 | +0.72% | 10% | pass |
| inv_2x7 | 1075.37 | rise | 217.86 | 227.17 | +4.27% | 10% | pass |
| inv_2x7 | 1075.37 | fall | 445.20 | 448.59 | +0.76% | 10% | pass |
| inv_2x7 | 1250.00 | rise | 213.09 | 222.36 | +4.35% | 10% | pass |
| inv_2x7 | 1250.00 | fall | 473.40 | 476.23 | +0.60% | 10% | pass |
| inv_2x7 | 1287.69 | rise | 211.92 | 221.32 | +4.43% | 10% | pass |
| inv_2x7 | 1287.69 | fall | 479.21 | 482.19 | +0.62% | 10% | pass |
| inv_2x7 | 1500.00 | rise | 204.36 | 214.06 | +4.75% | 10% | pass |
| inv_2x7 | 1500.00 | fall | 511.61 | 514.36 | +0.54% | 10% | pass |
| and2_4x5 | | both | | | | | not timed: build/lib/cumdelay__tt_025C_1v80.lib holds no sky130_fd_sc_hd__and2_4 |
| fa_2x4 | | both | | | | | not timed: build/lib/cumdelay__tt_025C_1v80.lib holds no sky130_fd_sc_hd__fa_2 |

## 2. Statistical paths

inv_2x7: not run, the library has no LVF tables for the chain's cell.

