# Front-end records

The PTAT core sets Delta V_BE across R1, which is rppd with an rsil section of about 5% of its value, and its cascoded mirror copies twice the branch current into the trimmed R2 string. The two records below answer findings R2 and R3 of the design review. The first compares the trimmed error with and without the rsil section, and the second checks the output mirror's ratio at the corners of temperature and supply. Both are schematic runs at the typical corner with the trim word at 16 unless stated, and neither is a specification row.

## Trimmed error with and without the rsil section

The record is made by `signoff sim -j 2 benches/records/frontend.toml frontend_rsil frontend_mirror --corner typical --out build/work/frontend/records`, on the schematic. The all-rppd variant replaces R1 and its rsil section by one rppd piece of 175.73 um, which matches the 22.74 kohm of R1 at 27 C. The ideal error applies an exact gain trim at 27 C. The product error takes the trim word from the product's procedure at 27 C (word 16 for both variants) and reads the ideal code of V_PTAT back into degrees, so it carries the code's quantisation.

| Temperature (C) | V_PTAT with rsil (V) | Ideal error with rsil (K) | Product error with rsil (K) | V_PTAT all rppd (V) | Ideal error all rppd (K) | Product error all rppd (K) |
|---|---|---|---|---|---|---|
| -40 | 0.41006 | 0.207 | 0.10 | 0.40602 | -2.089 | -2.40 |
| 0 | 0.48012 | 0.078 | 0.10 | 0.47823 | -0.998 | -0.90 |
| 27 | 0.52743 | 0.000 | 0.10 | 0.52743 | 0.000 | 0.10 |
| 40 | 0.55023 | -0.021 | 0.10 | 0.55127 | 0.567 | 0.60 |
| 85 | 0.62922 | -0.072 | -0.40 | 0.63443 | 2.892 | 2.60 |
| 125 | 0.69940 | -0.134 | -0.40 | 0.70905 | 5.360 | 5.10 |

Without the rsil section the trimmed reading is 5.4 K high at 125 C and 2.1 K low at -40 C, which is the drift of n_F in the kit's npn13G2. With the section the ideal error stays within 0.21 K over the range. Only the typical corner was run.

## Output mirror ratio

The record comes from the same command, on the schematic. An ammeter sits in the drain of each branch cascode and of the output cascodes, and the ratio is the output leg's current over twice the mean branch current. The error is the change of the ratio from its value at 27 C and 1.2 V, expressed in kelvin at the run's temperature, which is what remains after the trim.

| Condition | Branch current (uA) | Branch split (%) | Ratio | Error after trim (K) |
|---|---|---|---|---|
| 27 C, 1.2 V | 2.4258 | 0.0001 | 1.000427 | 0.000 |
| 125 C, 1.08 V | 3.1587 | 0.0001 | 0.997219 | -1.277 |
| -40 C, 1.32 V | 1.9012 | 0.0001 | 1.001243 | 0.190 |

The ratio at 125 C and 1.08 V reads 1.28 K low, well above the 0.1 K that the error budget gives the mirrors. A scratch operating point of the same metered core at 125 C and 1.2 V (`ngspice -b sweep.sp` in build/work/frontend/mdiag, schematic, typical) puts 0.66 K of it at the nominal supply, where it is already inside the rsil record above, and the other 0.62 K on the step down to 1.08 V. The mirror devices work close to the linear region, and the output cascodes have little room at that condition. The design note "Output mirror ratio falls at 125 C and 1.08 V" gives the cause and a proposed sizing, which is not yet applied. Only the typical corner was run.

## Supply record

The bench frontend_supply, V_PTAT against the supply, is part of the same configuration but is not needed for these two records. It was not run.
