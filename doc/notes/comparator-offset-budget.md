# Comparator offset over its budget with the first sizes

The first comparator-offset record, a schematic run at the typical corner, gave an offset sigma of 2.65 mV over the 47 of 50 mismatch samples that gave an offset. Referred to V_PTAT through the array's attenuation of 0.911 and the slope of 1.758 mV/K, that is 1.66 K before the trim and 0.54 K at 125 C after the one-point trim at 27 C, against 0.25 K in the design plan's error budget. The 20 um2 input pair alone accounts for 1.23 mV, which is already the whole budget line, so most of the offset came from behind the pair.

## Cause

The offset was split by sensitivity runs, ngspice runs of a copy of the offset bench's deck with the typical models and no mismatch, on the schematic. A source in series with the gate of one device at a time stepped its threshold by 2 mV for the pair and 20 mV for the others, and the change of the measured offset gave the share of that threshold which reaches the input. Each share was then weighed with the kit's threshold mismatch for the pair of devices.

| Devices | First size | Threshold sigma of the pair's difference (mV) | Share reaching the input | Offset sigma (mV) |
|---|---|---|---|---|
| M2, M3 input pair | 10u/2u | 1.23 | 1.00 | 1.23 |
| M4, M5 latch NMOS | 1u/0.26u | 10.8 | 0.17 | 1.84 |
| M22, M23 cascodes | 1u/0.13u | 15.3 | 0.035 | 0.54 |
| M6, M7 latch PMOS | 1u/0.26u | 6.1 | 0.02 | 0.12 |
| M8 to M11 reset switches | 0.5u/0.13u | 12.2 | below 0.005 | below 0.06 |

The sum of squares gives 2.28 mV. The recorded 2.65 mV lies within the spread of a 47-sample estimate, and the runs left out the current-factor and dimension terms. The latch NMOS were the largest term. With the tail at 0.5 uA the pair's gain ahead of the latch is only about 6 to 7, so a latch of 0.26 um2 is far too small.

## Fix

The latch NMOS and the input pair were enlarged, the cascodes widened and the latch PMOS lengthened. The same sensitivity runs give the terms below with the present sizes.

| Devices | Present size | Threshold sigma of the pair's difference (mV) | Share reaching the input | Offset sigma (mV) |
|---|---|---|---|---|
| M2, M3 input pair | 10u/4u | 0.87 | 1.00 | 0.87 |
| M4, M5 latch NMOS | 2u/2u | 2.76 | 0.135 | 0.37 |
| M22, M23 cascodes | 4u/0.13u | 7.65 | 0.015 | 0.12 |
| M6, M7 latch PMOS | 1u/0.5u | 4.40 | 0.02 | 0.09 |

The sum of squares is 0.96 mV. The 50-sample record now gives 0.91 mV with every sample complete, which is 0.20 K at 125 C after the trim. The record "Comparator records" gives the full figures.

The share of the latch NMOS stayed between 0.135 and 0.19 for every latch size tried, so only area lowers their term, and area loads the latch. In ngspice runs of copies of the decision bench's deck the decision at 0.1 LSB took 139 ns with the latch NMOS at 4u/2u, 119 ns at 3u/2u and 99 ns at 2u/2u, against 39.7 ns with the first sizes. The 2u/2u latch keeps the decision under 100 ns and still leaves the pair as the main term.

Lengthening the cascodes made them worse. At 1u wide their share rose from 0.035 at 0.13u to 0.07 at 0.5u and 0.085 at 1u, with the opposite sign, in runs where the pair and latch had trial sizes of their own. They were widened at minimum length instead.

The pair is 40 um2 rather than larger because its gate capacitance loads the top plate. An AC run of the comparator alone at the reset level gives 78 fF per input against 40 fF with the first pair. The sample and the DAC steps see the same division, so the converter's gain does not change, but the array's attenuation at the top plate falls from 0.911 to about 0.865 and the comparator sees 5% less signal per LSB. The offset bench refers its result through 0.865, so the budget line of 0.25 K now corresponds to 1.16 mV. The tail and its connection to `active` were left as they are.

## Not run

No corner other than typical, no other temperature or supply, and no whole-macro conversion were run with the present sizes, so the attenuation of 0.865 and the kickback of the larger pair onto the floating top plates are not yet confirmed in the converter.
