# Device tables

This report was written by `cumdelay tables --check --cell inv_2 --cell nand2_1 --cell and2_4 --cell maj3_1 --cell xor3_1 --cell fa_2 --corner tt_025C_0v30 --corner tt_025C_1v80 --report reports/device_tables.md`. Sweep times are wall times of one ngspice process each, with the model load, measured when the table was swept. Errors compare cubic table lookups with ngspice operating points at the committed check points of each range, which lie off every axis and off its half step.

## 1. Axes

The table below gives the four axes of each range (nfet signs, vds at or above 0).

| range | vgs | vds | vbs | delvto shift | points |
|---|---|---|---|---|---|
| low | -0.5 to 0.5 V in 20 mV | 0 to 0.5 V in 20 mV | -0.5 to 0.15 V in 25 mV | -0.35 to 0.35 V in 50 mV | 537030 |
| full | -2.3 to 2.3 V in 50 mV | 0 to 0.0125 V in 6.25 mV, 0.025 to 0.15 V in 25 mV, 0.2 to 2.3 V in 50 mV | -2.3 to 0.45 V in 50 mV | -0.3 to 0.3 V in 50 mV | 3520608 |

Junction currents and charges are also stored against each junction's own voltage in 5 mV steps, split at 0 V where BSIM4's junction capacitance steps, and the overlap charges against the gate-drain or gate-source voltage in 5 mV steps.

## 2. Tables

The table below lists every table with its size and cost.

| device | temperature | range | points | sweep time | file size |
|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | 25 C | low | 537030 | 14.5 s | 30.1 MB |
| nfet_01v8 0.6/0.15 | 25 C | low | 537030 | 19.0 s | 30.1 MB |
| nfet_01v8 0.64/0.15 | 25 C | low | 537030 | 13.1 s | 30.1 MB |
| nfet_01v8 0.65/0.15 | 25 C | low | 537030 | 12.8 s | 30.1 MB |
| pfet_01v8_hvt 0.42/0.15 | 25 C | low | 537030 | 14.5 s | 30.1 MB |
| pfet_01v8_hvt 0.63/0.15 | 25 C | low | 537030 | 17.9 s | 30.1 MB |
| pfet_01v8_hvt 0.64/0.15 | 25 C | low | 537030 | 15.1 s | 30.1 MB |
| pfet_01v8_hvt 0.84/0.15 | 25 C | low | 537030 | 17.1 s | 30.1 MB |
| pfet_01v8_hvt 1/0.15 | 25 C | low | 537030 | 13.1 s | 30.1 MB |
| nfet_01v8 0.42/0.15 | 25 C | full | 3520608 | 65.1 s | 197.2 MB |
| nfet_01v8 0.6/0.15 | 25 C | full | 3520608 | 60.8 s | 197.2 MB |
| nfet_01v8 0.64/0.15 | 25 C | full | 3520608 | 59.5 s | 197.2 MB |
| nfet_01v8 0.65/0.15 | 25 C | full | 3520608 | 55.6 s | 197.2 MB |
| pfet_01v8_hvt 0.42/0.15 | 25 C | full | 3520608 | 63.9 s | 197.2 MB |
| pfet_01v8_hvt 0.63/0.15 | 25 C | full | 3520608 | 70.3 s | 197.2 MB |
| pfet_01v8_hvt 0.64/0.15 | 25 C | full | 3520608 | 74.4 s | 197.2 MB |
| pfet_01v8_hvt 0.84/0.15 | 25 C | full | 3520608 | 73.3 s | 197.2 MB |
| pfet_01v8_hvt 1/0.15 | 25 C | full | 3520608 | 58.7 s | 197.2 MB |

## 3. Worst errors

The table below gives the worst error of each quantity over the check points. Currents (id, ibd, ibs) are judged as a share of ngspice's value against 1%, the substrate current (isub) as a share of the drain current (id plus isub) against 1%, and charges (qg, qd, qs) as a share of the charge's range over the table against 0.5%. The junction capacitances (capbd, capbs), the slopes of the integrated junction charges, and the overlap capacitances (cgdo, cgso), the slopes of the integrated overlap charges, are judged as a share of ngspice's value against 0.5%. ngspice's overlap capacitance is its small-signal capacitance at 1 MHz less the intrinsic cdg or csg, taken with drain, source and bulk at 0 V at each check point's vgs and vgd (400 points per table).

| device | range | id | isub | ibd | ibs | qg | qd | qs | capbd | capbs | cgdo | cgso | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | low | 0.221% | 0.000% | 0.191% | 0.241% | 0.008% | 0.077% | 0.047% | 0.001% | 0.001% | 0.000% | 0.000% | pass |
| nfet_01v8 0.6/0.15 | low | 0.222% | 0.000% | 0.191% | 0.241% | 0.008% | 0.076% | 0.047% | 0.001% | 0.001% | 0.000% | 0.000% | pass |
| nfet_01v8 0.64/0.15 | low | 0.223% | 0.000% | 0.191% | 0.241% | 0.008% | 0.075% | 0.047% | 0.001% | 0.001% | 0.000% | 0.000% | pass |
| nfet_01v8 0.65/0.15 | low | 0.223% | 0.000% | 0.191% | 0.241% | 0.008% | 0.075% | 0.047% | 0.001% | 0.001% | 0.000% | 0.000% | pass |
| pfet_01v8_hvt 0.42/0.15 | low | 0.151% | 0.000% | 0.199% | 0.255% | 0.005% | 0.060% | 0.032% | 0.000% | 0.000% | 0.000% | 0.000% | pass |
| pfet_01v8_hvt 0.63/0.15 | low | 0.166% | 0.000% | 0.199% | 0.255% | 0.005% | 0.063% | 0.034% | 0.000% | 0.000% | 0.000% | 0.000% | pass |
| pfet_01v8_hvt 0.64/0.15 | low | 0.167% | 0.000% | 0.199% | 0.255% | 0.005% | 0.063% | 0.034% | 0.000% | 0.000% | 0.000% | 0.000% | pass |
| pfet_01v8_hvt 0.84/0.15 | low | 0.177% | 0.000% | 0.199% | 0.255% | 0.004% | 0.063% | 0.034% | 0.000% | 0.000% | 0.000% | 0.000% | pass |
| pfet_01v8_hvt 1/0.15 | low | 0.183% | 0.000% | 0.199% | 0.255% | 0.004% | 0.062% | 0.033% | 0.000% | 0.000% | 0.000% | 0.000% | pass |
| nfet_01v8 0.42/0.15 | full | 10.040% | 0.067% | 0.059% | 0.045% | 0.001% | 0.002% | 0.002% | 0.001% | 0.001% | 0.001% | 0.001% | miss |
| nfet_01v8 0.6/0.15 | full | 12.040% | 0.069% | 0.089% | 0.038% | 0.001% | 0.003% | 0.002% | 0.001% | 0.001% | 0.001% | 0.001% | miss |
| nfet_01v8 0.64/0.15 | full | 7.792% | 0.065% | 0.084% | 0.039% | 0.001% | 0.003% | 0.002% | 0.001% | 0.001% | 0.001% | 0.001% | miss |
| nfet_01v8 0.65/0.15 | full | 7.021% | 0.069% | 0.083% | 0.039% | 0.001% | 0.003% | 0.002% | 0.001% | 0.001% | 0.001% | 0.001% | miss |
| pfet_01v8_hvt 0.42/0.15 | full | 15.057% | 0.001% | 0.170% | 2.599% | 0.001% | 0.002% | 0.003% | 0.002% | 0.003% | 0.003% | 0.003% | miss |
| pfet_01v8_hvt 0.63/0.15 | full | 8.718% | 0.001% | 0.259% | 0.533% | 0.001% | 0.002% | 0.002% | 0.001% | 0.003% | 0.002% | 0.002% | miss |
| pfet_01v8_hvt 0.64/0.15 | full | 8.405% | 0.001% | 0.259% | 0.508% | 0.001% | 0.002% | 0.002% | 0.001% | 0.003% | 0.002% | 0.002% | miss |
| pfet_01v8_hvt 0.84/0.15 | full | 13.989% | 0.001% | 0.257% | 0.304% | 0.001% | 0.002% | 0.002% | 0.001% | 0.002% | 0.001% | 0.001% | miss |
| pfet_01v8_hvt 1/0.15 | full | 4.611% | 0.001% | 0.248% | 0.285% | 0.001% | 0.002% | 0.002% | 0.001% | 0.002% | 0.001% | 0.001% | miss |

The table below gives, for each table that misses, how many check points miss the channel-current bound, the largest ngspice current among them, and the worst channel-current error among the points whose current is at least 1e-25 A.

| device | range | points missing id | largest missed current | worst id at or above 1e-25 A | other quantities missing |
|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | full | 17 of 200 | 2.57e-33 A | 0.304% | none |
| nfet_01v8 0.6/0.15 | full | 10 of 200 | 4.88e-33 A | 0.299% | none |
| nfet_01v8 0.64/0.15 | full | 9 of 200 | 6.15e-33 A | 0.297% | none |
| nfet_01v8 0.65/0.15 | full | 11 of 200 | 6.35e-33 A | 0.297% | none |
| pfet_01v8_hvt 0.42/0.15 | full | 18 of 200 | 1.64e-32 A | 0.207% | ibs 2.60% |
| pfet_01v8_hvt 0.63/0.15 | full | 14 of 200 | 9.85e-33 A | 0.213% | none |
| pfet_01v8_hvt 0.64/0.15 | full | 14 of 200 | 1.00e-32 A | 0.213% | none |
| pfet_01v8_hvt 0.84/0.15 | full | 15 of 200 | 4.38e-32 A | 0.201% | none |
| pfet_01v8_hvt 1/0.15 | full | 13 of 200 | 6.83e-32 A | 0.210% | none |

## 4. Histograms

Each line counts the check points whose error falls in the bins 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1 of the bound.

```
table check nfet_01v8 0.42/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.2208% of value (bound 1%, point   1)  histogram 191 9 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1912% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2414% of value (bound 1%, point 124)  histogram 199 1 0 0 0  pass
  qg     worst    0.0081% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  qd     worst    0.0768% of range (bound 0.5%, point  40)  histogram 196 4 0 0 0  pass
  qs     worst    0.0468% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0007% of value (bound 0.5%, point  81)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0008% of value (bound 0.5%, point 177)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0001% of value (bound 0.5%, point 142)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0001% of value (bound 0.5%, point 142)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.6/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.2222% of value (bound 1%, point   1)  histogram 191 9 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1913% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2414% of value (bound 1%, point 124)  histogram 199 1 0 0 0  pass
  qg     worst    0.0081% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  qd     worst    0.0757% of range (bound 0.5%, point  40)  histogram 196 4 0 0 0  pass
  qs     worst    0.0470% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0007% of value (bound 0.5%, point  93)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0008% of value (bound 0.5%, point 126)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0001% of value (bound 0.5%, point 345)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0001% of value (bound 0.5%, point 345)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.64/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.2226% of value (bound 1%, point   1)  histogram 191 9 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1914% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2414% of value (bound 1%, point 124)  histogram 199 1 0 0 0  pass
  qg     worst    0.0080% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  qd     worst    0.0754% of range (bound 0.5%, point  40)  histogram 196 4 0 0 0  pass
  qs     worst    0.0470% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0007% of value (bound 0.5%, point  81)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0008% of value (bound 0.5%, point 177)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0001% of value (bound 0.5%, point  69)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0001% of value (bound 0.5%, point  69)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.65/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.2225% of value (bound 1%, point   1)  histogram 191 9 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1914% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2414% of value (bound 1%, point 124)  histogram 199 1 0 0 0  pass
  qg     worst    0.0080% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  qd     worst    0.0754% of range (bound 0.5%, point  40)  histogram 196 4 0 0 0  pass
  qs     worst    0.0469% of range (bound 0.5%, point  40)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0007% of value (bound 0.5%, point  81)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0008% of value (bound 0.5%, point 177)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0001% of value (bound 0.5%, point  70)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0001% of value (bound 0.5%, point  70)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.42/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.1508% of value (bound 1%, point 162)  histogram 186 14 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1994% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2552% of value (bound 1%, point 124)  histogram 199 0 1 0 0  pass
  qg     worst    0.0046% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  qd     worst    0.0596% of range (bound 0.5%, point 111)  histogram 199 1 0 0 0  pass
  qs     worst    0.0322% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0003% of value (bound 0.5%, point  93)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0003% of value (bound 0.5%, point 177)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0002% of value (bound 0.5%, point  40)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0002% of value (bound 0.5%, point  40)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.63/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.1659% of value (bound 1%, point 162)  histogram 186 14 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1993% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2552% of value (bound 1%, point 124)  histogram 199 0 1 0 0  pass
  qg     worst    0.0047% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  qd     worst    0.0627% of range (bound 0.5%, point 111)  histogram 199 1 0 0 0  pass
  qs     worst    0.0339% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0003% of value (bound 0.5%, point  81)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0003% of value (bound 0.5%, point 126)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0002% of value (bound 0.5%, point 308)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0002% of value (bound 0.5%, point 308)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.64/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.1666% of value (bound 1%, point 162)  histogram 186 14 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1993% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2552% of value (bound 1%, point 124)  histogram 199 0 1 0 0  pass
  qg     worst    0.0047% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  qd     worst    0.0627% of range (bound 0.5%, point 111)  histogram 199 1 0 0 0  pass
  qs     worst    0.0339% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0003% of value (bound 0.5%, point  81)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0003% of value (bound 0.5%, point 181)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0002% of value (bound 0.5%, point 115)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0002% of value (bound 0.5%, point 115)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.84/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.1774% of value (bound 1%, point 162)  histogram 188 12 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1993% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2552% of value (bound 1%, point 124)  histogram 199 0 1 0 0  pass
  qg     worst    0.0042% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  qd     worst    0.0628% of range (bound 0.5%, point 111)  histogram 199 1 0 0 0  pass
  qs     worst    0.0338% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0003% of value (bound 0.5%, point  93)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0003% of value (bound 0.5%, point 177)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0002% of value (bound 0.5%, point  12)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0002% of value (bound 0.5%, point  12)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 1/0.15 25 C tt low: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    0.1830% of value (bound 1%, point 162)  histogram 186 14 0 0 0  pass
  isub   worst    0.0000% of id+isub (bound 1%, point 122)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1994% of value (bound 1%, point 129)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2552% of value (bound 1%, point 124)  histogram 199 0 1 0 0  pass
  qg     worst    0.0039% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  qd     worst    0.0621% of range (bound 0.5%, point 111)  histogram 199 1 0 0 0  pass
  qs     worst    0.0333% of range (bound 0.5%, point 111)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0003% of value (bound 0.5%, point  93)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0003% of value (bound 0.5%, point 126)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0002% of value (bound 0.5%, point 392)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0002% of value (bound 0.5%, point 392)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.42/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst   10.0398% of value (bound 1%, point  85)  histogram 167 10 4 2 17  MISS
  isub   worst    0.0675% of id+isub (bound 1%, point 156)  histogram 200 0 0 0 0  pass
  ibd    worst    0.0589% of value (bound 1%, point 142)  histogram 200 0 0 0 0  pass
  ibs    worst    0.0451% of value (bound 1%, point 142)  histogram 200 0 0 0 0  pass
  qg     worst    0.0006% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qd     worst    0.0022% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point   1)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0013% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0011% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0009% of value (bound 0.5%, point 150)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0009% of value (bound 0.5%, point 150)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.6/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst   12.0395% of value (bound 1%, point 105)  histogram 168 11 2 9 10  MISS
  isub   worst    0.0695% of id+isub (bound 1%, point  29)  histogram 200 0 0 0 0  pass
  ibd    worst    0.0890% of value (bound 1%, point  32)  histogram 200 0 0 0 0  pass
  ibs    worst    0.0382% of value (bound 1%, point 142)  histogram 200 0 0 0 0  pass
  qg     worst    0.0006% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qd     worst    0.0026% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point   1)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0014% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0011% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0005% of value (bound 0.5%, point  74)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0005% of value (bound 0.5%, point  74)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.64/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    7.7923% of value (bound 1%, point 105)  histogram 168 9 7 7 9  MISS
  isub   worst    0.0647% of id+isub (bound 1%, point  29)  histogram 200 0 0 0 0  pass
  ibd    worst    0.0835% of value (bound 1%, point  32)  histogram 200 0 0 0 0  pass
  ibs    worst    0.0386% of value (bound 1%, point 142)  histogram 200 0 0 0 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qd     worst    0.0026% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point   1)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0014% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0011% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0005% of value (bound 0.5%, point 136)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0005% of value (bound 0.5%, point 136)  histogram 400 0 0 0 0  pass
table check nfet_01v8 0.65/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    7.0209% of value (bound 1%, point 105)  histogram 169 12 5 3 11  MISS
  isub   worst    0.0692% of id+isub (bound 1%, point  29)  histogram 200 0 0 0 0  pass
  ibd    worst    0.0825% of value (bound 1%, point  32)  histogram 200 0 0 0 0  pass
  ibs    worst    0.0387% of value (bound 1%, point 142)  histogram 200 0 0 0 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qd     worst    0.0027% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point   1)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0014% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0011% of value (bound 0.5%, point 142)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0006% of value (bound 0.5%, point 384)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0006% of value (bound 0.5%, point 384)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.42/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst   15.0573% of value (bound 1%, point  43)  histogram 155 23 2 2 18  MISS
  isub   worst    0.0006% of id+isub (bound 1%, point  14)  histogram 200 0 0 0 0  pass
  ibd    worst    0.1696% of value (bound 1%, point  32)  histogram 199 1 0 0 0  pass
  ibs    worst    2.5994% of value (bound 1%, point 168)  histogram 197 2 0 0 1  MISS
  qg     worst    0.0009% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  qd     worst    0.0020% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0030% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0017% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0032% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0026% of value (bound 0.5%, point 234)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0026% of value (bound 0.5%, point 234)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.63/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    8.7185% of value (bound 1%, point  13)  histogram 156 20 5 5 14  MISS
  isub   worst    0.0006% of id+isub (bound 1%, point  14)  histogram 200 0 0 0 0  pass
  ibd    worst    0.2588% of value (bound 1%, point  32)  histogram 199 0 1 0 0  pass
  ibs    worst    0.5326% of value (bound 1%, point 168)  histogram 197 2 0 1 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point 133)  histogram 200 0 0 0 0  pass
  qd     worst    0.0020% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0025% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0014% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0027% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0016% of value (bound 0.5%, point 383)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0016% of value (bound 0.5%, point 383)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.64/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    8.4048% of value (bound 1%, point  13)  histogram 157 19 3 7 14  MISS
  isub   worst    0.0006% of id+isub (bound 1%, point  14)  histogram 200 0 0 0 0  pass
  ibd    worst    0.2589% of value (bound 1%, point  32)  histogram 199 0 1 0 0  pass
  ibs    worst    0.5082% of value (bound 1%, point 168)  histogram 197 2 0 1 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point 133)  histogram 200 0 0 0 0  pass
  qd     worst    0.0020% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0024% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0014% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0027% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0018% of value (bound 0.5%, point 184)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0018% of value (bound 0.5%, point 184)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 0.84/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst   13.9894% of value (bound 1%, point  55)  histogram 160 16 3 6 15  MISS
  isub   worst    0.0006% of id+isub (bound 1%, point  14)  histogram 200 0 0 0 0  pass
  ibd    worst    0.2567% of value (bound 1%, point  32)  histogram 199 0 1 0 0  pass
  ibs    worst    0.3036% of value (bound 1%, point 168)  histogram 197 2 1 0 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point 133)  histogram 200 0 0 0 0  pass
  qd     worst    0.0022% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0013% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0024% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0013% of value (bound 0.5%, point 301)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0013% of value (bound 0.5%, point 301)  histogram 400 0 0 0 0  pass
table check pfet_01v8_hvt 1/0.15 25 C tt full: 200 points, histogram bins in multiples of the bound: 0-0.1, 0.1-0.25, 0.25-0.5, 0.5-1, >1
  id     worst    4.6110% of value (bound 1%, point  43)  histogram 160 12 5 10 13  MISS
  isub   worst    0.0006% of id+isub (bound 1%, point  14)  histogram 200 0 0 0 0  pass
  ibd    worst    0.2483% of value (bound 1%, point  32)  histogram 199 1 0 0 0  pass
  ibs    worst    0.2853% of value (bound 1%, point 168)  histogram 197 2 1 0 0  pass
  qg     worst    0.0007% of range (bound 0.5%, point  38)  histogram 200 0 0 0 0  pass
  qd     worst    0.0023% of range (bound 0.5%, point  30)  histogram 200 0 0 0 0  pass
  qs     worst    0.0022% of range (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbd  worst    0.0011% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  capbs  worst    0.0022% of value (bound 0.5%, point 117)  histogram 200 0 0 0 0  pass
  cgdo   worst    0.0011% of value (bound 0.5%, point 322)  histogram 400 0 0 0 0  pass
  cgso   worst    0.0011% of value (bound 0.5%, point 322)  histogram 400 0 0 0 0  pass
```
