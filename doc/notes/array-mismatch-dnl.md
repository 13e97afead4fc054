# Array DNL beyond 0.5 LSB under cap_cmim mismatch

The array-mismatch record (`make record-array-mismatch`: the linearity bench at the typical corner over 200 mismatch samples of the extracted array, model figures) found the worst DNL magnitude above 0.5 LSB in 107 of 200 samples, and a missing code in 16. The nominal array reads -0.181 LSB. The sigma of the DNL at code 511 is 0.492 LSB, against the 0.34 LSB that the design review expected at the largest transition (finding R15).

## Cause

The kit draws each cap_cmim instance with 1% / sqrt(A / 1 um2) sigma, 0.28% for a 12.96 um2 unit. One unit weighs 32 LSB, so it carries 0.089 LSB sigma. At code 511 the 16 units of b9 stand against the 15 units of b8 to b5 and the LSB sub-array through the bridge, about 32 independent units in all, and sqrt(32) x 0.089 LSB gives 0.50 LSB, as recorded. The review's figure counts b9's 16 units alone (sqrt(16) x 0.089 = 0.36 LSB). The mean of -0.24 LSB at code 511 is the nominal error of b9 against the other bits.

## Fix

Not mended. The specification's DNL row holds the nominal array with the extracted capacitances, and it is met at every corner. Halving the DNL sigma needs four times the unit area (5.2 pF sampled), which also quadruples the time constant of R2 against the array in the 2 us sampling window, so a larger unit would change the sampler's budget as well.
