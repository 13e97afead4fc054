# Front-end records

The PTAT core sets Delta V_BE across R1, which is rppd with an rsil section of about 5.4% of its value, and its cascoded mirror copies twice the branch current into the trimmed R2 string. The two records below answer findings R2 and R3 of the design review, and the second also answers F5 and P1. The first compares the trimmed error with and without the rsil section, and the second checks the output mirror's ratio and each mirror device's margin above saturation at the corners of temperature and supply. Both are schematic runs with the trim word at 16 unless stated, and neither is a specification row.

Every operating point of these records comes from a power-up along the specification's 100 us supply ramp behind 1 mohm, read over the last 5 us of a 160 us run. A DC sweep over temperature no longer reaches the running core with the mirror near weak inversion (design note "Front-end operating points with the mirror near weak inversion"). On the first cut's schematic the two methods gave the same ratio at 125 C and 1.08 V to within 1e-6.

## Trimmed error with and without the rsil section

The record is made by `signoff sim -j 1 benches/records/frontend.toml frontend_rsil --corner CORNER` at typical, slow_cold and fast_hot, on the schematic, at 1.2 V. The all-rppd variant replaces R1 and its rsil section by one rppd piece of the same 22.74 kohm at 27 C. The ideal error applies an exact gain trim at 27 C. The product error takes the trim word from the product's procedure at 27 C and reads the ideal code of V_PTAT back into degrees, so it carries the code's quantisation.

| Temperature (C) | V_PTAT with rsil, typical (V) | Ideal error with rsil, typical (K) | Ideal error with rsil, slow_cold (K) | Ideal error with rsil, fast_hot (K) | Product error with rsil, typical / slow_cold / fast_hot (K) | Ideal error all rppd, typical (K) |
|---|---|---|---|---|---|---|
| -40 | 0.41036 | 0.073 | 0.212 | -0.121 | 0.10 / 0.10 / -0.40 | -2.41 |
| 0 | 0.48066 | 0.024 | 0.089 | -0.065 | 0.10 / 0.10 / -0.40 | -1.14 |
| 27 | 0.52812 | 0.000 | 0.000 | 0.000 | 0.10 / 0.10 / 0.10 | 0.00 |
| 40 | 0.55099 | -0.007 | -0.042 | 0.040 | 0.10 / 0.10 / 0.10 | 0.63 |
| 85 | 0.63018 | 0.003 | -0.169 | 0.223 | 0.60 / -0.40 / 0.10 | 3.22 |
| 125 | 0.70058 | 0.012 | -0.285 | 0.362 | 0.60 / -0.40 / 0.10 | 5.98 |

The trim word is 16 at typical and slow_cold and 15 at fast_hot. Without the rsil section the trimmed reading is 6.0 K high at 125 C and 2.4 K low at -40 C at typical (the all-rppd column comes from the run before the rsil share was rebalanced, at 5.0%, which does not change it). With the section the ideal error stays within 0.36 K over the range at all three corners, and the product error within -0.40 and 0.60 C.

The rsil share was 5.0% while the output mirror lost 0.66 K at 125 C and 1.2 V, and the section absorbed that loss. With the resized mirror the same share read 0.45 K high at 125 C at typical (0.16 K at slow_cold and 0.78 K at fast_hot), so the share is now 5.4% (R1S 176 um, R1 166.3 um). The trimmed error at 1.08 and 1.32 V differs from these 1.2 V figures by the mirror's supply step below, 0.04 K at 125 C, and by the rest of the front end's supply shift, which this record does not run.

## Output mirror ratio

The record is made by `signoff sim -j 1 benches/records/frontend.toml frontend_mirror --corner CORNER` at typical, slow_cold and fast_hot, on the schematic. An ammeter sits in the drain of each branch cascode and of the output cascodes, and the ratio is the output leg's current over twice the mean branch current. The error is the change of the ratio from its value at 27 C and 1.2 V, expressed in kelvin at the run's temperature, which is what remains after the trim.

| Condition | Corner | Branch current (uA) | Ratio | Error after trim (K) |
|---|---|---|---|---|
| 27 C, 1.2 V | typical | 2.4299 | 1.000038 | 0.000 |
| 125 C, 1.08 V | typical | 3.1620 | 0.999700 | -0.135 |
| -40 C, 1.32 V | typical | 1.9051 | 1.000141 | 0.024 |
| 27 C, 1.2 V | slow_cold | 2.2078 | 1.000043 | 0.000 |
| 125 C, 1.08 V | slow_cold | 2.8706 | 0.999714 | -0.131 |
| -40 C, 1.32 V | slow_cold | 1.7318 | 1.000148 | 0.025 |
| 27 C, 1.2 V | fast_hot | 2.7035 | 1.000036 | 0.000 |
| 125 C, 1.08 V | fast_hot | 3.5222 | 0.999675 | -0.143 |
| -40 C, 1.32 V | fast_hot | 2.1181 | 1.000138 | 0.024 |

The first cut read -1.277 K at 125 C and 1.08 V at typical. The resized mirror reads -0.13 to -0.14 K there, which is still above the 0.1 K that the error budget gives the mirrors. About -0.085 K of it is the output mirror's drain step, 2.6 mV higher than the branch mirrors' drains at 125 C and 1.08 V against 0.3 mV lower at 27 C, and about -0.05 K is the drain-junction leakage of the cascodes, 1.0 nA from each branch cascode's drain at V_BE against 0.65 nA from each output cascode's drain at V_PTAT. These two parts come from scratch power-ups of the same metered core at typical, on the schematic, which printed each unit's drain current beside the ammeters.

The margin above saturation is V_SD - V_SDsat of the kit's model (its vsat output) for one unit of each leg, the bias leg and the cascodes:

| Corner, condition | MA (mV) | MB (mV) | MO (mV) | MI (mV) | MAC (mV) | MOC (mV) | MIC (mV) |
|---|---|---|---|---|---|---|---|
| typical, 125 C, 1.08 V | 70.6 | 70.6 | 68.4 | 100.8 | 234.4 | -0.5 | 337.4 |
| slow_cold (ss), 125 C, 1.08 V | 63.3 | 63.3 | 61.4 | 92.6 | 236.8 | 10.2 | 321.7 |
| fast_hot (ff), 125 C, 1.08 V | 80.3 | 80.3 | 77.5 | 111.6 | 226.4 | -14.7 | 347.8 |
| typical, 27 C, 1.2 V | 52.9 | 52.9 | 53.2 | 76.7 | 295.9 | 383.0 | 551.7 |
| typical, -40 C, 1.32 V | 43.4 | 43.4 | 44.1 | 62.5 | 379.0 | 681.7 | 733.4 |

Every mirror device is at least 61 mV above saturation at 1.08 V and 125 C at the three process corners. The output cascodes share what is left of the 0.38 V below V_PTAT and sit at the edge of saturation there, from 10 mV above at ss to 15 mV below at ff. The near-weak-inversion floor of V_SDsat, about 0.15 V for both the mirror and the cascode at 125 C, leaves no room for more.

## Supply record

The bench frontend_supply, V_PTAT against the supply, is part of the same configuration but is not needed for these two records. It was not run.
