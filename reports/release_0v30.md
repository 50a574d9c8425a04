# Release run at tt_025C_0v30

This report was written by `cumdelay --config config/release.toml release --corner tt_025C_0v30 --status --report reports/release_0v30.md --signoff build/signoff/cumdelay_0v30_release/report.json` from the step files under `lib/release/tt_025C_0v30` (526447 bytes against the limit of 1500000). Each step ran the command its file names; its state compares the file's key with the one this build computes. Times are wall seconds on the threads given, and core-hours are their product; a step whose decks the ngspice cache of its build folder already held, from an earlier run there, shows its own wall time only.

## 1. Steps

| step | cell | state | seeds | wall s | threads | core-hours | command |
|---|---|---|---|---|---|---|---|
| nominal | inv_2 | current | none | 145 | 2 | 0.081 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell inv_2` |
| nominal | nand2_1 | current | none | 236 | 2 | 0.131 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell nand2_1` |
| nominal | and2_4 | current | none | 0 | 6 | 0.001 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell and2_4` |
| nominal | maj3_1 | current | none | 1 | 6 | 0.001 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell maj3_1` |
| nominal | xor3_1 | current | none | 1 | 6 | 0.001 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell xor3_1` |
| nominal | fa_2 | current | none | 1 | 6 | 0.001 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell fa_2` |
| nominal | buf_2 | current | none | 0 | 6 | 0.001 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step nominal --cell buf_2` |
| pins | inv_2 | current | none | 9 | 8 | 0.021 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell inv_2` |
| pins | nand2_1 | current | none | 15 | 8 | 0.033 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell nand2_1` |
| pins | and2_4 | current | none | 37 | 8 | 0.081 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell and2_4` |
| pins | maj3_1 | current | none | 31 | 8 | 0.068 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell maj3_1` |
| pins | xor3_1 | current | none | 29 | 8 | 0.064 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell xor3_1` |
| pins | fa_2 | current | none | 26 | 8 | 0.058 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell fa_2` |
| pins | buf_2 | current | none | 18 | 8 | 0.039 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step pins --cell buf_2` |
| reference | inv_2 | current | 1-200 | 141 | 2 | 0.078 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell inv_2 --samples 200` |
| reference | nand2_1 | current | 1-200 | 272 | 2 | 0.151 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell nand2_1 --samples 200` |
| reference | and2_4 | current | 1-200 | 413 | 2 | 0.229 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell and2_4 --samples 200` |
| reference | maj3_1 | current | 1-200 | 1617 | 2 | 0.899 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell maj3_1 --samples 200` |
| reference | xor3_1 | current | 1-200 | 1933 | 4 | 2.148 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell xor3_1 --samples 200` |
| reference | fa_2 | current | 1-200 | 3712 | 8 | 8.249 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell fa_2 --samples 200` |
| reference | buf_2 | current | 1-200 | 319 | 2 | 0.177 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step reference --cell buf_2 --samples 200` |
| grid | inv_2 | current | 1-200 | 422 | 2 | 0.234 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell inv_2 --samples 200` |
| grid | nand2_1 | current | 1-200 | 445 | 2 | 0.247 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell nand2_1 --samples 200` |
| grid | and2_4 | current | 1-200 | 1162 | 2 | 0.645 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell and2_4 --samples 200` |
| grid | maj3_1 | missing | | | | | |
| grid | xor3_1 | current | 1-200 | 9593 | 8 | 21.317 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell xor3_1 --samples 200 --arc A_B0C0 --arc A_B0C1 --arc A_B1C0 --arc A_B1C1; cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell xor3_1 --samples 200 --arc B_A0C0 --arc B_A0C1 --arc B_A1C0 --arc B_A1C1; cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell xor3_1 --samples 200 --arc C_A0B0 --arc C_A0B1 --arc C_A1B0 --arc C_A1B1` |
| grid | fa_2 | missing | | | | | |
| grid | buf_2 | current | 1-200 | 352 | 2 | 0.196 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step grid --cell buf_2 --samples 200` |
| mean | inv_2 | current | 1-200 | 112 | 2 | 0.062 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step mean --cell inv_2 --samples 200` |
| mean | nand2_1 | current | 1-200 | 232 | 2 | 0.129 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step mean --cell nand2_1 --samples 200` |
| mean | and2_4 | current | 1-200 | 629 | 2 | 0.350 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step mean --cell and2_4 --samples 200` |
| mean | maj3_1 | missing | | | | | |
| mean | xor3_1 | missing | | | | | |
| mean | fa_2 | missing | | | | | |
| mean | buf_2 | current | 1-200 | 207 | 2 | 0.115 | `cumdelay --config config/release.toml release --corner tt_025C_0v30 --step mean --cell buf_2 --samples 200` |

The committed steps took 35.81 core-hours in all.

## 2. Reference points

Every arc's reference point on ngspice, each family fitted to the ngspice samples and judged against them (average CDF deviation, failures as the defect), the shifted IG of the solver's replays of the same seeds judged against ngspice (the second fit, gated at 0.05), the shifted IG of the solver's 2000 recorded draws against its own samples, the paired replay's worst share of its bound, and the failed samples as k of n with the 95% Clopper-Pearson interval.

| cell | arc | output | n | failed | shifted IG | plain IG | lognormal | normal | second fit | large set | worst pair |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0195 | 0.0194 | 0.0183 | 0.0458 | 0.0194 | 0.0041 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 154) |
| inv_2 | A | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0115 | 0.0121 | 0.0123 | 0.0627 | 0.0115 | 0.0057 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 154) |
| nand2_1 | A | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0105 | 0.0138 | 0.0121 | 0.0422 | 0.0104 | 0.0025 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 59) |
| nand2_1 | A | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0137 | 0.0187 | 0.0216 | 0.0780 | 0.0138 | 0.0068 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 59) |
| nand2_1 | B | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0080 | 0.0091 | 0.0099 | 0.0463 | 0.0081 | 0.0034 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 59) |
| nand2_1 | B | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0147 | 0.0198 | 0.0227 | 0.0783 | 0.0148 | 0.0065 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 59) |
| and2_4 | A | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0185 | 0.0375 | 0.0358 | 0.0731 | 0.0185 | 0.0095 (0 of 2000 (0% to 0.18%)) | 0.021 (seed 93) |
| and2_4 | A | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0081 | 0.0087 | 0.0093 | 0.0387 | 0.0081 | 0.0043 (0 of 2000 (0% to 0.18%)) | 0.021 (seed 93) |
| and2_4 | B | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0182 | 0.0369 | 0.0353 | 0.0729 | 0.0182 | 0.0095 (0 of 2000 (0% to 0.18%)) | 0.021 (seed 133) |
| and2_4 | B | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0104 | 0.0146 | 0.0127 | 0.0322 | 0.0104 | 0.0027 (0 of 2000 (0% to 0.18%)) | 0.021 (seed 133) |
| maj3_1 | A_B0C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0289 | 0.0468 | 0.0421 | 0.1156 | 0.0289 | 0.0246 (0 of 2000 (0% to 0.18%)) | 0.033 (seed 195) |
| maj3_1 | A_B0C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0151 | 0.0152 | 0.0146 | 0.0483 | 0.0151 | 0.0080 (0 of 2000 (0% to 0.18%)) | 0.033 (seed 195) |
| maj3_1 | A_B1C0 | rise | 200 | 1 of 200 (0.01% to 2.8%) | 0.0194 | 0.0424 | 0.0308 | 0.1278 | 0.0193 | 0.0211 (1 of 2000 (0.00% to 0.28%)) | 0.035 (seed 114) |
| maj3_1 | A_B1C0 | fall | 200 | 1 of 200 (0.01% to 2.8%) | 0.0064 | 0.0068 | 0.0076 | 0.0456 | 0.0064 | 0.0032 (1 of 2000 (0.00% to 0.28%)) | 0.035 (seed 114) |
| maj3_1 | B_A0C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0087 | 0.0207 | 0.0201 | 0.0699 | 0.0087 | 0.0178 (0 of 2000 (0% to 0.18%)) | 0.032 (seed 161) |
| maj3_1 | B_A0C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0171 | 0.0171 | 0.0165 | 0.0500 | 0.0171 | 0.0084 (0 of 2000 (0% to 0.18%)) | 0.032 (seed 161) |
| maj3_1 | B_A1C0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0189 | 0.0417 | 0.0305 | 0.1269 | 0.0189 | 0.0206 (0 of 2000 (0% to 0.18%)) | 0.031 (seed 30) |
| maj3_1 | B_A1C0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0192 | 0.0224 | 0.0238 | 0.0583 | 0.0192 | 0.0036 (0 of 2000 (0% to 0.18%)) | 0.031 (seed 30) |
| maj3_1 | C_A0B1 | rise | 200 | 1 of 200 (0.01% to 2.8%) | 0.0081 | 0.0203 | 0.0195 | 0.0693 | 0.0081 | 0.0177 (1 of 2000 (0.00% to 0.28%)) | 0.039 (seed 114) |
| maj3_1 | C_A0B1 | fall | 200 | 1 of 200 (0.01% to 2.8%) | 0.0073 | 0.0077 | 0.0082 | 0.0461 | 0.0073 | 0.0035 (1 of 2000 (0.00% to 0.28%)) | 0.039 (seed 114) |
| maj3_1 | C_A1B0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0283 | 0.0469 | 0.0426 | 0.1152 | 0.0283 | 0.0245 (0 of 2000 (0% to 0.18%)) | 0.030 (seed 120) |
| maj3_1 | C_A1B0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0169 | 0.0208 | 0.0223 | 0.0567 | 0.0169 | 0.0034 (0 of 2000 (0% to 0.18%)) | 0.030 (seed 120) |
| xor3_1 | A_B0C0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0107 | 0.0125 | 0.0113 | 0.0328 | 0.0107 | 0.0048 (0 of 2000 (0% to 0.18%)) | 0.049 (seed 3) |
| xor3_1 | A_B0C0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0146 | 0.0138 | 0.0139 | 0.0343 | 0.0146 | 0.0048 (0 of 2000 (0% to 0.18%)) | 0.049 (seed 3) |
| xor3_1 | A_B0C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0298 | 0.0498 | 0.0397 | 0.1231 | 0.0297 | 0.0265 (0 of 2000 (0% to 0.18%)) | 0.050 (seed 69) |
| xor3_1 | A_B0C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0099 | 0.0109 | 0.0110 | 0.0387 | 0.0100 | 0.0058 (0 of 2000 (0% to 0.18%)) | 0.050 (seed 69) |
| xor3_1 | A_B1C0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0147 | 0.0159 | 0.0150 | 0.0288 | 0.0147 | 0.0047 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 19) |
| xor3_1 | A_B1C0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0115 | 0.0115 | 0.0116 | 0.0321 | 0.0115 | 0.0066 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 19) |
| xor3_1 | A_B1C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0106 | 0.0103 | 0.0099 | 0.0345 | 0.0105 | 0.0040 (0 of 2000 (0% to 0.18%)) | 0.046 (seed 38) |
| xor3_1 | A_B1C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0106 | 0.0103 | 0.0106 | 0.0314 | 0.0106 | 0.0052 (0 of 2000 (0% to 0.18%)) | 0.046 (seed 38) |
| xor3_1 | B_A0C0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0119 | 0.0134 | 0.0121 | 0.0327 | 0.0119 | 0.0061 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 95) |
| xor3_1 | B_A0C0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0139 | 0.0141 | 0.0137 | 0.0325 | 0.0139 | 0.0050 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 95) |
| xor3_1 | B_A0C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0343 | 0.0601 | 0.0477 | 0.1337 | 0.0344 | 0.0282 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 38) |
| xor3_1 | B_A0C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0115 | 0.0141 | 0.0142 | 0.0377 | 0.0118 | 0.0063 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 38) |
| xor3_1 | B_A1C0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0079 | 0.0084 | 0.0084 | 0.0272 | 0.0079 | 0.0062 (0 of 2000 (0% to 0.18%)) | 0.051 (seed 145) |
| xor3_1 | B_A1C0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0128 | 0.0137 | 0.0138 | 0.0328 | 0.0132 | 0.0072 (0 of 2000 (0% to 0.18%)) | 0.051 (seed 145) |
| xor3_1 | B_A1C1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0112 | 0.0108 | 0.0108 | 0.0339 | 0.0112 | 0.0047 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 69) |
| xor3_1 | B_A1C1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0113 | 0.0148 | 0.0147 | 0.0438 | 0.0113 | 0.0074 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 69) |
| xor3_1 | C_A0B0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0336 | 0.0496 | 0.0354 | 0.1378 | 0.0336 | 0.0244 (0 of 2000 (0% to 0.18%)) | 0.046 (seed 3) |
| xor3_1 | C_A0B0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0175 | 0.0176 | 0.0165 | 0.0435 | 0.0176 | 0.0069 (0 of 2000 (0% to 0.18%)) | 0.046 (seed 3) |
| xor3_1 | C_A0B1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0064 | 0.0065 | 0.0062 | 0.0323 | 0.0064 | 0.0048 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 19) |
| xor3_1 | C_A0B1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0086 | 0.0204 | 0.0206 | 0.0557 | 0.0086 | 0.0163 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 19) |
| xor3_1 | C_A1B0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0092 | 0.0094 | 0.0087 | 0.0338 | 0.0092 | 0.0049 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 69) |
| xor3_1 | C_A1B0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0125 | 0.0251 | 0.0250 | 0.0612 | 0.0125 | 0.0183 (0 of 2000 (0% to 0.18%)) | 0.047 (seed 69) |
| xor3_1 | C_A1B1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0148 | 0.0145 | 0.0142 | 0.0310 | 0.0148 | 0.0044 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 19) |
| xor3_1 | C_A1B1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0110 | 0.0105 | 0.0103 | 0.0325 | 0.0110 | 0.0067 (0 of 2000 (0% to 0.18%)) | 0.048 (seed 19) |
| fa_2 | COUT.A_B0CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0252 | 0.0312 | 0.0240 | 0.1255 | 0.0252 | 0.0166 (0 of 2000 (0% to 0.18%)) | 0.062 (seed 189) |
| fa_2 | COUT.A_B0CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0143 | 0.0144 | 0.0146 | 0.0480 | 0.0143 | 0.0049 (0 of 2000 (0% to 0.18%)) | 0.062 (seed 189) |
| fa_2 | COUT.A_B1CIN0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0197 | 0.0418 | 0.0396 | 0.1213 | 0.0197 | 0.0230 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 133) |
| fa_2 | COUT.A_B1CIN0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0111 | 0.0221 | 0.0206 | 0.0198 | 0.0110 | 0.0037 (0 of 2000 (0% to 0.18%)) | 0.041 (seed 133) |
| fa_2 | COUT.B_A0CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0192 | 0.0389 | 0.0326 | 0.1228 | 0.0192 | 0.0141 (0 of 2000 (0% to 0.18%)) | 0.031 (seed 179) |
| fa_2 | COUT.B_A0CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0140 | 0.0140 | 0.0142 | 0.0478 | 0.0140 | 0.0044 (0 of 2000 (0% to 0.18%)) | 0.031 (seed 179) |
| fa_2 | COUT.B_A1CIN0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0192 | 0.0418 | 0.0395 | 0.1215 | 0.0192 | 0.0229 (0 of 2000 (0% to 0.18%)) | 0.133 (seed 87) |
| fa_2 | COUT.B_A1CIN0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0116 | 0.0104 | 0.0098 | 0.0395 | 0.0117 | 0.0045 (0 of 2000 (0% to 0.18%)) | 0.133 (seed 87) |
| fa_2 | COUT.CIN_A0B1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0187 | 0.0378 | 0.0321 | 0.1209 | 0.0187 | 0.0138 (0 of 2000 (0% to 0.18%)) | 0.034 (seed 118) |
| fa_2 | COUT.CIN_A0B1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0110 | 0.0214 | 0.0200 | 0.0201 | 0.0109 | 0.0030 (0 of 2000 (0% to 0.18%)) | 0.034 (seed 118) |
| fa_2 | COUT.CIN_A1B0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0253 | 0.0310 | 0.0242 | 0.1242 | 0.0253 | 0.0169 (0 of 2000 (0% to 0.18%)) | 0.032 (seed 62) |
| fa_2 | COUT.CIN_A1B0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0116 | 0.0103 | 0.0098 | 0.0409 | 0.0116 | 0.0050 (0 of 2000 (0% to 0.18%)) | 0.032 (seed 62) |
| fa_2 | SUM.A_B0CIN0 | rise | 200 | 1 of 200 (0.01% to 2.8%) | 0.0144 | 0.0278 | 0.0269 | 0.1010 | 0.0145 | 0.0223 (3 of 2000 (0.03% to 0.44%)) | 0.073 (seed 88) |
| fa_2 | SUM.A_B0CIN0 | fall | 200 | 1 of 200 (0.01% to 2.8%) | 0.0114 | 0.0195 | 0.0196 | 0.0435 | 0.0115 | 0.0026 (3 of 2000 (0.03% to 0.44%)) | 0.073 (seed 88) |
| fa_2 | SUM.A_B0CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0246 | 0.0381 | 0.0256 | 0.1357 | 0.0245 | 0.0308 (0 of 2000 (0% to 0.18%)) | 0.044 (seed 187) |
| fa_2 | SUM.A_B0CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0419 | 0.0461 | 0.0389 | 0.1256 | 0.0419 | 0.0256 (0 of 2000 (0% to 0.18%)) | 0.044 (seed 187) |
| fa_2 | SUM.A_B1CIN0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0356 | 0.0787 | 0.0541 | 0.1789 | 0.0356 | 0.0323 (1 of 2000 (0.00% to 0.28%)) | 0.041 (seed 133) |
| fa_2 | SUM.A_B1CIN0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0210 | 0.0395 | 0.0398 | 0.1081 | 0.0210 | 0.0220 (1 of 2000 (0.00% to 0.28%)) | 0.041 (seed 133) |
| fa_2 | SUM.A_B1CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0173 | 0.0378 | 0.0274 | 0.1378 | 0.0173 | 0.0153 (1 of 2000 (0.00% to 0.28%)) | 0.043 (seed 31) |
| fa_2 | SUM.A_B1CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0102 | 0.0109 | 0.0111 | 0.0431 | 0.0102 | 0.0030 (1 of 2000 (0.00% to 0.28%)) | 0.043 (seed 31) |
| fa_2 | SUM.B_A0CIN0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0345 | 0.0668 | 0.0427 | 0.1828 | 0.0346 | 0.0271 (1 of 2000 (0.00% to 0.28%)) | 0.075 (seed 117) |
| fa_2 | SUM.B_A0CIN0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0127 | 0.0204 | 0.0206 | 0.0435 | 0.0129 | 0.0029 (1 of 2000 (0.00% to 0.28%)) | 0.075 (seed 117) |
| fa_2 | SUM.B_A0CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0254 | 0.0376 | 0.0253 | 0.1349 | 0.0254 | 0.0297 (0 of 2000 (0% to 0.18%)) | 0.045 (seed 110) |
| fa_2 | SUM.B_A0CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0310 | 0.0462 | 0.0417 | 0.1187 | 0.0310 | 0.0261 (0 of 2000 (0% to 0.18%)) | 0.045 (seed 110) |
| fa_2 | SUM.B_A1CIN0 | rise | 200 | 1 of 200 (0.01% to 2.8%) | 0.0208 | 0.0385 | 0.0341 | 0.0914 | 0.0209 | 0.0348 (3 of 2000 (0.03% to 0.44%)) | 0.043 (seed 134) |
| fa_2 | SUM.B_A1CIN0 | fall | 200 | 1 of 200 (0.01% to 2.8%) | 0.0197 | 0.0387 | 0.0390 | 0.1076 | 0.0197 | 0.0212 (3 of 2000 (0.03% to 0.44%)) | 0.043 (seed 134) |
| fa_2 | SUM.B_A1CIN1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0174 | 0.0377 | 0.0274 | 0.1376 | 0.0174 | 0.0152 (1 of 2000 (0.00% to 0.28%)) | 0.034 (seed 131) |
| fa_2 | SUM.B_A1CIN1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0219 | 0.0226 | 0.0214 | 0.0365 | 0.0219 | 0.0031 (1 of 2000 (0.00% to 0.28%)) | 0.034 (seed 131) |
| fa_2 | SUM.CIN_A0B0 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0186 | 0.0406 | 0.0287 | 0.1431 | 0.0185 | 0.0241 (0 of 2000 (0% to 0.18%)) | 0.042 (seed 46) |
| fa_2 | SUM.CIN_A0B0 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0130 | 0.0181 | 0.0185 | 0.0415 | 0.0131 | 0.0023 (0 of 2000 (0% to 0.18%)) | 0.042 (seed 46) |
| fa_2 | SUM.CIN_A0B1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0357 | 0.0782 | 0.0534 | 0.1790 | 0.0357 | 0.0318 (1 of 2000 (0.00% to 0.28%)) | 0.056 (seed 188) |
| fa_2 | SUM.CIN_A0B1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0295 | 0.0446 | 0.0404 | 0.1160 | 0.0295 | 0.0258 (1 of 2000 (0.00% to 0.28%)) | 0.056 (seed 188) |
| fa_2 | SUM.CIN_A1B0 | rise | 200 | 1 of 200 (0.01% to 2.8%) | 0.0185 | 0.0358 | 0.0313 | 0.0894 | 0.0185 | 0.0354 (3 of 2000 (0.03% to 0.44%)) | 0.070 (seed 114) |
| fa_2 | SUM.CIN_A1B0 | fall | 200 | 1 of 200 (0.01% to 2.8%) | 0.0405 | 0.0434 | 0.0367 | 0.1218 | 0.0405 | 0.0247 (3 of 2000 (0.03% to 0.44%)) | 0.070 (seed 114) |
| fa_2 | SUM.CIN_A1B1 | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0170 | 0.0376 | 0.0273 | 0.1382 | 0.0170 | 0.0150 (1 of 2000 (0.00% to 0.28%)) | 0.034 (seed 92) |
| fa_2 | SUM.CIN_A1B1 | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0135 | 0.0132 | 0.0135 | 0.0337 | 0.0135 | 0.0035 (1 of 2000 (0.00% to 0.28%)) | 0.034 (seed 92) |
| buf_2 | A | rise | 200 | 0 of 200 (0% to 1.8%) | 0.0418 | 0.0615 | 0.0503 | 0.1422 | 0.0418 | 0.0392 (0 of 2000 (0% to 0.18%)) | 0.067 (seed 109) |
| buf_2 | A | fall | 200 | 0 of 200 (0% to 1.8%) | 0.0106 | 0.0125 | 0.0120 | 0.0553 | 0.0106 | 0.0058 (0 of 2000 (0% to 0.18%)) | 0.067 (seed 109) |

## 3. The CI fit against the later seeds

Each family fitted to the ngspice samples of seeds 1 to 50, as the CI flow fits them, and judged against the samples of the later seeds, which it never saw. A comparison; it gates nothing.

| cell | arc | output | fitted to | judged against | shifted IG | plain IG | lognormal | normal |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A | rise | 1-50 | 51-200 | 0.0207 | 0.0228 | 0.0213 | 0.0330 |
| inv_2 | A | fall | 1-50 | 51-200 | 0.0766 | 0.0549 | 0.0578 | 0.0441 |
| nand2_1 | A | rise | 1-50 | 51-200 | 0.0164 | 0.0202 | 0.0172 | 0.0522 |
| nand2_1 | A | fall | 1-50 | 51-200 | 0.0342 | 0.0386 | 0.0407 | 0.0621 |
| nand2_1 | B | rise | 1-50 | 51-200 | 0.0829 | 0.0624 | 0.0674 | 0.1036 |
| nand2_1 | B | fall | 1-50 | 51-200 | 0.0319 | 0.0385 | 0.0408 | 0.0617 |
| and2_4 | A | rise | 1-50 | 51-200 | 0.0299 | 0.0425 | 0.0428 | 0.0682 |
| and2_4 | A | fall | 1-50 | 51-200 | 0.0904 | 0.0724 | 0.0756 | 0.1044 |
| and2_4 | B | rise | 1-50 | 51-200 | 0.0305 | 0.0426 | 0.0430 | 0.0683 |
| and2_4 | B | fall | 1-50 | 51-200 | 0.0238 | 0.0224 | 0.0211 | 0.0508 |
| maj3_1 | A_B0C1 | rise | 1-50 | 51-200 | 0.1008 | 0.0814 | 0.0825 | 0.0582 |
| maj3_1 | A_B0C1 | fall | 1-50 | 51-200 | 0.1185 | 0.1174 | 0.1185 | 0.1337 |
| maj3_1 | A_B1C0 | rise | 1-50 | 51-200 | 0.0725 | 0.0585 | 0.0458 | 0.1563 |
| maj3_1 | A_B1C0 | fall | 1-50 | 51-200 | 0.0395 | 0.0425 | 0.0431 | 0.0666 |
| maj3_1 | B_A0C1 | rise | 1-50 | 51-200 | 0.1259 | 0.1053 | 0.1126 | 0.0693 |
| maj3_1 | B_A0C1 | fall | 1-50 | 51-200 | 0.1213 | 0.1205 | 0.1215 | 0.1364 |
| maj3_1 | B_A1C0 | rise | 1-50 | 51-200 | 0.0706 | 0.0559 | 0.0436 | 0.1530 |
| maj3_1 | B_A1C0 | fall | 1-50 | 51-200 | 0.0235 | 0.0392 | 0.0388 | 0.0665 |
| maj3_1 | C_A0B1 | rise | 1-50 | 51-200 | 0.1272 | 0.1065 | 0.1140 | 0.0703 |
| maj3_1 | C_A0B1 | fall | 1-50 | 51-200 | 0.0439 | 0.0457 | 0.0464 | 0.0686 |
| maj3_1 | C_A1B0 | rise | 1-50 | 51-200 | 0.1006 | 0.0804 | 0.0816 | 0.0594 |
| maj3_1 | C_A1B0 | fall | 1-50 | 51-200 | 0.0224 | 0.0395 | 0.0391 | 0.0666 |
| xor3_1 | A_B0C0 | rise | 1-50 | 51-200 | 0.0179 | 0.0161 | 0.0158 | 0.0252 |
| xor3_1 | A_B0C0 | fall | 1-50 | 51-200 | 0.0329 | 0.0320 | 0.0325 | 0.0439 |
| xor3_1 | A_B0C1 | rise | 1-50 | 51-200 | 0.0620 | 0.0529 | 0.0433 | 0.1368 |
| xor3_1 | A_B0C1 | fall | 1-50 | 51-200 | 0.0713 | 0.0657 | 0.0660 | 0.0502 |
| xor3_1 | A_B1C0 | rise | 1-50 | 51-200 | 0.0266 | 0.0234 | 0.0233 | 0.0426 |
| xor3_1 | A_B1C0 | fall | 1-50 | 51-200 | 0.0580 | 0.0570 | 0.0573 | 0.0585 |
| xor3_1 | A_B1C1 | rise | 1-50 | 51-200 | 0.0227 | 0.0225 | 0.0234 | 0.0296 |
| xor3_1 | A_B1C1 | fall | 1-50 | 51-200 | 0.0339 | 0.0274 | 0.0278 | 0.0284 |
| xor3_1 | B_A0C0 | rise | 1-50 | 51-200 | 0.0252 | 0.0228 | 0.0231 | 0.0465 |
| xor3_1 | B_A0C0 | fall | 1-50 | 51-200 | 0.0379 | 0.0369 | 0.0368 | 0.0263 |
| xor3_1 | B_A0C1 | rise | 1-50 | 51-200 | 0.0429 | 0.0553 | 0.0394 | 0.1438 |
| xor3_1 | B_A0C1 | fall | 1-50 | 51-200 | 0.0390 | 0.0248 | 0.0255 | 0.0225 |
| xor3_1 | B_A1C0 | rise | 1-50 | 51-200 | 0.0130 | 0.0139 | 0.0135 | 0.0384 |
| xor3_1 | B_A1C0 | fall | 1-50 | 51-200 | 0.0649 | 0.0564 | 0.0571 | 0.0689 |
| xor3_1 | B_A1C1 | rise | 1-50 | 51-200 | 0.0243 | 0.0239 | 0.0246 | 0.0346 |
| xor3_1 | B_A1C1 | fall | 1-50 | 51-200 | 0.0553 | 0.0476 | 0.0479 | 0.0408 |
| xor3_1 | C_A0B0 | rise | 1-50 | 51-200 | 0.0579 | 0.0508 | 0.0443 | 0.1489 |
| xor3_1 | C_A0B0 | fall | 1-50 | 51-200 | 0.0340 | 0.0389 | 0.0382 | 0.0238 |
| xor3_1 | C_A0B1 | rise | 1-50 | 51-200 | 0.0196 | 0.0233 | 0.0235 | 0.0441 |
| xor3_1 | C_A0B1 | fall | 1-50 | 51-200 | 0.0967 | 0.0759 | 0.0778 | 0.0566 |
| xor3_1 | C_A1B0 | rise | 1-50 | 51-200 | 0.0162 | 0.0101 | 0.0100 | 0.0322 |
| xor3_1 | C_A1B0 | fall | 1-50 | 51-200 | 0.0923 | 0.0776 | 0.0790 | 0.0653 |
| xor3_1 | C_A1B1 | rise | 1-50 | 51-200 | 0.0200 | 0.0187 | 0.0193 | 0.0295 |
| xor3_1 | C_A1B1 | fall | 1-50 | 51-200 | 0.0516 | 0.0435 | 0.0444 | 0.0533 |
| fa_2 | COUT.A_B0CIN1 | rise | 1-50 | 51-200 | 0.0455 | 0.0655 | 0.0587 | 0.1635 |
| fa_2 | COUT.A_B0CIN1 | fall | 1-50 | 51-200 | 0.0524 | 0.0362 | 0.0371 | 0.0264 |
| fa_2 | COUT.A_B1CIN0 | rise | 1-50 | 51-200 | 0.0412 | 0.0608 | 0.0617 | 0.1015 |
| fa_2 | COUT.A_B1CIN0 | fall | 1-50 | 51-200 | 0.0293 | 0.0153 | 0.0135 | 0.0306 |
| fa_2 | COUT.B_A0CIN1 | rise | 1-50 | 51-200 | 0.0490 | 0.0828 | 0.0783 | 0.1454 |
| fa_2 | COUT.B_A0CIN1 | fall | 1-50 | 51-200 | 0.0501 | 0.0334 | 0.0342 | 0.0238 |
| fa_2 | COUT.B_A1CIN0 | rise | 1-50 | 51-200 | 0.0408 | 0.0604 | 0.0612 | 0.1018 |
| fa_2 | COUT.B_A1CIN0 | fall | 1-50 | 51-200 | 0.0119 | 0.0118 | 0.0111 | 0.0427 |
| fa_2 | COUT.CIN_A0B1 | rise | 1-50 | 51-200 | 0.0494 | 0.0819 | 0.0775 | 0.1444 |
| fa_2 | COUT.CIN_A0B1 | fall | 1-50 | 51-200 | 0.0248 | 0.0156 | 0.0137 | 0.0281 |
| fa_2 | COUT.CIN_A1B0 | rise | 1-50 | 51-200 | 0.0451 | 0.0653 | 0.0589 | 0.1622 |
| fa_2 | COUT.CIN_A1B0 | fall | 1-50 | 51-200 | 0.0141 | 0.0118 | 0.0111 | 0.0410 |
| fa_2 | SUM.A_B0CIN0 | rise | 1-50 | 51-200 | 0.0568 | 0.0434 | 0.0463 | 0.0677 |
| fa_2 | SUM.A_B0CIN0 | fall | 1-50 | 51-200 | 0.0278 | 0.0288 | 0.0282 | 0.0325 |
| fa_2 | SUM.A_B0CIN1 | rise | 1-50 | 51-200 | 0.0299 | 0.0123 | 0.0135 | 0.0498 |
| fa_2 | SUM.A_B0CIN1 | fall | 1-50 | 51-200 | 0.0659 | 0.0741 | 0.0663 | 0.1569 |
| fa_2 | SUM.A_B1CIN0 | rise | 1-50 | 51-200 | 0.0394 | 0.0774 | 0.0720 | 0.1267 |
| fa_2 | SUM.A_B1CIN0 | fall | 1-50 | 51-200 | 0.0402 | 0.0469 | 0.0507 | 0.0905 |
| fa_2 | SUM.A_B1CIN1 | rise | 1-50 | 51-200 | 0.0899 | 0.0486 | 0.0638 | 0.1206 |
| fa_2 | SUM.A_B1CIN1 | fall | 1-50 | 51-200 | 0.0143 | 0.0163 | 0.0167 | 0.0420 |
| fa_2 | SUM.B_A0CIN0 | rise | 1-50 | 51-200 | 0.0340 | 0.0722 | 0.0685 | 0.1444 |
| fa_2 | SUM.B_A0CIN0 | fall | 1-50 | 51-200 | 0.0343 | 0.0356 | 0.0349 | 0.0328 |
| fa_2 | SUM.B_A0CIN1 | rise | 1-50 | 51-200 | 0.0280 | 0.0116 | 0.0128 | 0.0510 |
| fa_2 | SUM.B_A0CIN1 | fall | 1-50 | 51-200 | 0.0477 | 0.0741 | 0.0691 | 0.1399 |
| fa_2 | SUM.B_A1CIN0 | rise | 1-50 | 51-200 | 0.0368 | 0.0270 | 0.0294 | 0.0548 |
| fa_2 | SUM.B_A1CIN0 | fall | 1-50 | 51-200 | 0.0394 | 0.0461 | 0.0499 | 0.0894 |
| fa_2 | SUM.B_A1CIN1 | rise | 1-50 | 51-200 | 0.0898 | 0.0491 | 0.0644 | 0.1197 |
| fa_2 | SUM.B_A1CIN1 | fall | 1-50 | 51-200 | 0.0199 | 0.0243 | 0.0237 | 0.0252 |
| fa_2 | SUM.CIN_A0B0 | rise | 1-50 | 51-200 | 0.0349 | 0.0231 | 0.0251 | 0.0832 |
| fa_2 | SUM.CIN_A0B0 | fall | 1-50 | 51-200 | 0.0357 | 0.0367 | 0.0362 | 0.0296 |
| fa_2 | SUM.CIN_A0B1 | rise | 1-50 | 51-200 | 0.0376 | 0.0735 | 0.0688 | 0.1223 |
| fa_2 | SUM.CIN_A0B1 | fall | 1-50 | 51-200 | 0.0467 | 0.0723 | 0.0672 | 0.1383 |
| fa_2 | SUM.CIN_A1B0 | rise | 1-50 | 51-200 | 0.0382 | 0.0268 | 0.0300 | 0.0543 |
| fa_2 | SUM.CIN_A1B0 | fall | 1-50 | 51-200 | 0.0682 | 0.0751 | 0.0679 | 0.1574 |
| fa_2 | SUM.CIN_A1B1 | rise | 1-50 | 51-200 | 0.0897 | 0.0492 | 0.0645 | 0.1192 |
| fa_2 | SUM.CIN_A1B1 | fall | 1-50 | 51-200 | 0.0199 | 0.0203 | 0.0202 | 0.0482 |
| buf_2 | A | rise | 1-50 | 51-200 | 0.0515 | 0.0497 | 0.0430 | 0.1248 |
| buf_2 | A | fall | 1-50 | 51-200 | 0.0139 | 0.0150 | 0.0150 | 0.0543 |

## 4. Grid statistics

The solver's shifted IG at every point of each arc's mean grid, judged against its own samples and gated at 0.05; a cell with a failed reference sample gets no grid.

| cell | arc | grid | points above 0.05 | worst shifted IG average | slow edges | failed edges |
|---|---|---|---|---|---|---|
| inv_2 | A | 17 x 13 | 0 of 442 | 0.0290 | 0 | 0 |
| nand2_1 | A | 12 x 12 | 0 of 288 | 0.0279 | 0 | 0 |
| nand2_1 | B | 13 x 12 | 0 of 312 | 0.0223 | 0 | 0 |
| and2_4 | A | 10 x 11 | 0 of 220 | 0.0225 | 0 | 0 |
| and2_4 | B | 10 x 11 | 0 of 220 | 0.0256 | 0 | 0 |
| maj3_1 | every arc | | | not run, the cell has failed samples: A_B1C0 rise: ngspice 1 of 200 (0.01% to 2.8%); A_B1C0 rise: solver replay 1 of 200 (0.01% to 2.8%); A_B1C0 fall: ngspice 1 of 200 (0.01% to 2.8%); A_B1C0 fall: solver replay 1 of 200 (0.01% to 2.8%); C_A0B1 rise: ngspice 1 of 200 (0.01% to 2.8%); C_A0B1 rise: solver replay 1 of 200 (0.01% to 2.8%); C_A0B1 fall: ngspice 1 of 200 (0.01% to 2.8%); C_A0B1 fall: solver replay 1 of 200 (0.01% to 2.8%); A_B1C0 rise: solver large set 1 of 2000 (0.00% to 0.28%); A_B1C0 fall: solver large set 1 of 2000 (0.00% to 0.28%); C_A0B1 rise: solver large set 1 of 2000 (0.00% to 0.28%); C_A0B1 fall: solver large set 1 of 2000 (0.00% to 0.28%) | | |
| xor3_1 | A_B0C0 | 10 x 13 | 0 of 260 | 0.0265 | 0 | 0 |
| xor3_1 | A_B0C1 | 10 x 11 | 0 of 220 | 0.0318 | 0 | 0 |
| xor3_1 | A_B1C0 | 10 x 11 | 0 of 220 | 0.0292 | 0 | 0 |
| xor3_1 | A_B1C1 | 10 x 13 | 0 of 260 | 0.0284 | 0 | 0 |
| xor3_1 | B_A0C0 | 10 x 15 | 0 of 300 | 0.0313 | 0 | 0 |
| xor3_1 | B_A0C1 | 11 x 12 | 0 of 264 | 0.0378 | 0 | 0 |
| xor3_1 | B_A1C0 | 13 x 13 | 0 of 338 | 0.0200 | 0 | 0 |
| xor3_1 | B_A1C1 | 10 x 14 | 0 of 280 | 0.0309 | 0 | 0 |
| xor3_1 | C_A0B0 | 15 x 18 | 25 of 540 | 0.0557 | 0 | 0 |
| xor3_1 | C_A0B1 | 12 x 17 | 0 of 408 | 0.0278 | 0 | 0 |
| xor3_1 | C_A1B0 | 13 x 19 | 0 of 494 | 0.0224 | 0 | 0 |
| xor3_1 | C_A1B1 | 10 x 14 | 0 of 280 | 0.0263 | 0 | 0 |
| fa_2 | every arc | | | not run, the cell has failed samples: SUM.A_B0CIN0 rise: ngspice 1 of 200 (0.01% to 2.8%); SUM.A_B0CIN0 rise: solver replay 1 of 200 (0.01% to 2.8%); SUM.A_B0CIN0 fall: ngspice 1 of 200 (0.01% to 2.8%); SUM.A_B0CIN0 fall: solver replay 1 of 200 (0.01% to 2.8%); SUM.B_A1CIN0 rise: ngspice 1 of 200 (0.01% to 2.8%); SUM.B_A1CIN0 rise: solver replay 1 of 200 (0.01% to 2.8%); SUM.B_A1CIN0 fall: ngspice 1 of 200 (0.01% to 2.8%); SUM.B_A1CIN0 fall: solver replay 1 of 200 (0.01% to 2.8%); SUM.CIN_A1B0 rise: ngspice 1 of 200 (0.01% to 2.8%); SUM.CIN_A1B0 rise: solver replay 1 of 200 (0.01% to 2.8%); SUM.CIN_A1B0 fall: ngspice 1 of 200 (0.01% to 2.8%); SUM.CIN_A1B0 fall: solver replay 1 of 200 (0.01% to 2.8%); SUM.A_B0CIN0 rise: solver large set 3 of 2000 (0.03% to 0.44%); SUM.A_B0CIN0 fall: solver large set 3 of 2000 (0.03% to 0.44%); SUM.A_B1CIN0 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.A_B1CIN0 fall: solver large set 1 of 2000 (0.00% to 0.28%); SUM.A_B1CIN1 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.A_B1CIN1 fall: solver large set 1 of 2000 (0.00% to 0.28%); SUM.B_A0CIN0 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.B_A0CIN0 fall: solver large set 1 of 2000 (0.00% to 0.28%); SUM.B_A1CIN0 rise: solver large set 3 of 2000 (0.03% to 0.44%); SUM.B_A1CIN0 fall: solver large set 3 of 2000 (0.03% to 0.44%); SUM.B_A1CIN1 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.B_A1CIN1 fall: solver large set 1 of 2000 (0.00% to 0.28%); SUM.CIN_A0B1 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.CIN_A0B1 fall: solver large set 1 of 2000 (0.00% to 0.28%); SUM.CIN_A1B0 rise: solver large set 3 of 2000 (0.03% to 0.44%); SUM.CIN_A1B0 fall: solver large set 3 of 2000 (0.03% to 0.44%); SUM.CIN_A1B1 rise: solver large set 1 of 2000 (0.00% to 0.28%); SUM.CIN_A1B1 fall: solver large set 1 of 2000 (0.00% to 0.28%) | | |
| buf_2 | A | 11 x 11 | 2 of 242 | 0.0503 | 0 | 0 |

## 5. Mean steps

ngspice's sample means at the release check points (`tests/cases/mean/release_tt_025C_0v30.toml`), which `cumdelay lib` compares with the assembled mean library.

| cell | arc | transition (us) | load (fF) | seeds | cell_rise (us) | cell_fall (us) | rise_transition (us) | fall_transition (us) |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A | 118.00 | 8.64 | 1-200 | 226.203 | 86.301 | 199.847 | 40.205 |
| inv_2 | A | 945.00 | 54.30 | 1-200 | 1414.180 | 607.125 | 1125.760 | 320.707 |
| nand2_1 | A | 169.00 | 13.10 | 1-200 | 576.753 | 251.511 | 646.070 | 222.104 |
| nand2_1 | A | 889.00 | 54.30 | 1-200 | 2380.480 | 1083.440 | 2545.090 | 892.854 |
| nand2_1 | B | 169.00 | 13.10 | 1-200 | 583.958 | 267.099 | 650.329 | 220.651 |
| nand2_1 | B | 889.00 | 54.30 | 1-200 | 2361.100 | 1141.030 | 2512.830 | 882.939 |
| and2_4 | A | 255.00 | 13.10 | 1-200 | 392.260 | 495.768 | 173.467 | 114.646 |
| and2_4 | A | 889.00 | 54.30 | 1-200 | 932.556 | 986.762 | 584.227 | 148.154 |
| and2_4 | B | 255.00 | 13.10 | 1-200 | 412.942 | 522.192 | 173.424 | 121.669 |
| and2_4 | B | 889.00 | 54.30 | 1-200 | 984.929 | 1017.670 | 583.467 | 154.929 |
| buf_2 | A | 255.00 | 13.10 | 1-200 | 570.708 | 298.771 | 337.285 | 54.560 |
| buf_2 | A | 889.00 | 54.30 | 1-200 | 1480.180 | 749.612 | 1205.880 | 155.490 |

## 6. Sign-off

The library was judged by `signoff run signoff/cumdelay_0v30_release.toml` (signoff 1.6c), whose last line was SIGNOFF OPEN. The table gives each check's status as signoff reported it.

| check | status |
|---|---|
| arcs | pass |
| faults | n/a |
| goals | n/a |
| liberty | open |
| lock | pass |
| logic | pass |
| rebuilt | n/a |
| reference | n/a |
| spec | n/a |

The items below failed and stand on `signoff/pending`, each with its reason there.

| check | item | reason |
|---|---|---|
| liberty | sky130_fd_sc_hd__maj3_1/tt_025C_0v30/present | unmet: at seeds 1 to 200 of the release run, seed 13 fails logically at the input vector 010 (output at 0.298 V where it should be low) on ngspice and on the solver, so 1 of 200 samples failed on each edge of A_B1C0 and C_A0B1 (95% interval 0.01% to 2.8%), and 1 of 2,000 solver draws on the same edges (0.001% to 0.28%); the cell is left out of the release library and gets no 200-seed grid (reports/release_0v30.md) |
| liberty | sky130_fd_sc_hd__xor3_1/tt_025C_0v30/present | unmet: its grid at seeds 1 to 200 is committed, and the shifted IG misses 0.05 at 25 of 270 points of C_A0B0's rising output (worst 0.0557; cumdelay:ig_grid:xor3_1/C_A0B0/rise), so the cell is left out of the release libraries; its other eleven arcs pass at every point (worst 0.0378), and its mean step is not built yet (cumdelay:mc:release_200) |
| liberty | sky130_fd_sc_hd__fa_2/tt_025C_0v30/present | unmet: at seeds 1 to 200 of the release run, seed 188 fails logically at the input vector 100 (SUM at 0.114 V where it should be high) on ngspice and on the solver, so 1 of 200 samples failed on each edge of SUM.A_B0CIN0, SUM.B_A1CIN0 and SUM.CIN_A1B0 (95% interval 0.01% to 2.8%), and of the solver's 2,000 draws 3 failed on each edge of those three arcs (0.03% to 0.44%) and 1 on each edge of six other SUM arcs (0.00% to 0.28%); the cell is left out of the release library and gets no 200-seed grid (reports/release_0v30.md) |
| liberty | sky130_fd_sc_hd__buf_2/tt_025C_0v30/present | unmet: the shifted IG of its grid at seeds 1 to 200 misses 0.05 at 2 of 121 points of A's rising output (worst 0.0503; cumdelay:ig_grid:buf_2/A/rise), so the cell is left out of the release libraries, and with it the libraries' only buffer (cumdelay:release_map:tt_025C_0v30) |
