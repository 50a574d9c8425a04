# Timed paths at tt_025C_1v80

This report was written by `cumdelay paths --corner tt_025C_1v80 --report reports/paths_1v80.md` against `build/lib/cumdelay__tt_025C_1v80.lib`. Each chain's Verilog netlist (its input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA 3.1.0 by `sta/chain_path.tcl` with the input transition of the corner's reference ramp (50.00 ps 20 to 80%), against ngspice's nominal run of the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in picoseconds.

## 1. Nominal paths

OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% crossing. The path must agree within 10% on each input edge; this is an accuracy gate. A chain whose cells the library does not hold has no path to time and stands on `signoff/pending` under `cumdelay:timed_paths:CHAIN/tt_025C_1v80`.

| chain | input | ngspice | OpenSTA | error | verdict |
|---|---|---|---|---|---|
| inv_2x7 | rise | 184.54 | 188.55 | +2.17% | pass |
| inv_2x7 | fall | 203.71 | 207.12 | +1.67% | pass |
| and2_4x5 | both | | | | not timed: build/lib/cumdelay__tt_025C_1v80.lib holds no sky130_fd_sc_hd__and2_4 |
| fa_2x4 | both | | | | not timed: build/lib/cumdelay__tt_025C_1v80.lib holds no sky130_fd_sc_hd__fa_2 |

## 2. Statistical paths

inv_2x7: not run, the library has no LVF tables for the chain's cell.

