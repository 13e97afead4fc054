# Array mismatch record

The DNL row of the specification holds the nominal array. This record adds the kit's random mismatch of cap_cmim, which the nominal row cannot see. The kit's mismatch library scales each cap_cmim instance by 1 + (a - 1) / sqrt(A / 1 um2) with a drawn from a Gaussian of 1% sigma, so a 3.6 um unit (12.96 um2) carries 0.28% sigma and every unit, the bridge and each reference unit is drawn on its own.

## Run

The record is made by `make record-array-mismatch`, outside CI. signoff extracts the drawn array, and each sample of the linearity bench at the typical corner measures the capacitance matrix of the extracted sar_cdac by an AC run under the kit's mismatch library with its own fixed seed (1 to 200), then finds all 1023 transitions of the model's conversion and the DNL against the end-point line. The figures below are model figures with the extracted array. No other corner was sampled.

## Results

| Quantity | Value |
|---|---|
| Worst DNL of the nominal array (LSB) | -0.181 at code 511 |
| Mean of the worst DNL magnitude over 200 samples (LSB) | 0.563 |
| Sigma of the worst DNL magnitude (LSB) | 0.252 |
| Largest worst DNL magnitude (LSB) | 1.154 |
| Samples whose worst DNL magnitude exceeds 0.5 LSB | 107 of 200 (53.5%) |
| Samples with a missing code (DNL of -1 LSB) | 16 of 200 |
| DNL of code 511, mean (LSB) | -0.237 |
| DNL of code 511, sigma (LSB) | 0.492 |
| Worst INL magnitude, mean (LSB) | 0.404 |
| Worst INL magnitude, largest (LSB) | 0.973 |

Sigma is the sample standard deviation with n - 1. The worst DNL fell on code 511 (the b9 transition) in 110 samples, and on the last code of another group of 32 in 90.

| Worst DNL magnitude (LSB) | Samples |
|---|---|
| 0.0 to 0.1 | 0 |
| 0.1 to 0.2 | 8 |
| 0.2 to 0.3 | 23 |
| 0.3 to 0.4 | 32 |
| 0.4 to 0.5 | 30 |
| 0.5 to 0.6 | 28 |
| 0.6 to 0.7 | 21 |
| 0.7 and above | 58 |
