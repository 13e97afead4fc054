# Comparator records

The comparator is a StrongARM latch. Its NMOS input pair runs from a tail of about 0.5 uA that stays on whenever the converter is powered, cascodes with their gates at vdd sit between the pair and the latch, four PMOS switches reset the latch while the clock is low, and a NOR latch holds the decision through the reset. The design plan's error budget gives its random offset 0.25 K sigma at 125 C, referred to the reading after the one-point trim at 27 C.

Both records below are schematic runs at the typical corner, 27 C and 1.2 V. The crossings of the specification's ranges are in "Crossing records". The design note "Comparator offset over its budget with the first sizes" gives the cause of the first resizing, and the note "Comparator without a decision at ff, 125 C and 1.08 V" that of the shorter tail, which doubles the tail current to about 1 uA.

## Sizes

| Device | Function | First size | Present size |
|---|---|---|---|
| M1 | tail | 0.15u/40u | 0.15u/20u |
| M2, M3 | input pair, 2 fingers | 10u/2u | 10u/4u |
| M4, M5 | latch NMOS | 1u/0.26u | 2u/2u |
| M6, M7 | latch PMOS | 1u/0.26u | 1u/0.5u |
| M22, M23 | cascodes | 1u/0.13u | 4u/0.13u |
| M8 to M11 | reset switches | 0.5u/0.13u | 0.5u/0.13u |

## Offset

The present record is made by `signoff sim -j 2 benches/records/sar.toml comparator_offset --corner typical --samples 50`, on the schematic. Each input is driven through 1 kohm onto 0.65 pF. The reference input sits at 0.9 V and the top input rises 0.1 mV per comparison from 6 mV below it. The offset is the top input at the first comparison that finds it above the reference, less half a step, so it is read to 0.1 mV, and an offset beyond the ramp fails the run.

The offset is referred to V_PTAT through the array's attenuation at the top plate and the slope of 1.758 mV/K, and the one-point trim leaves 98/300.15 of it at 125 C. The attenuation is 0.911 with the first sizes. The present pair adds about 38 fF to each input at the reset level (78 fF against 40 fF, from an AC run of the comparator alone), which gives 0.865. The bench uses 0.865, which no whole-macro run has confirmed yet. The budget line of 0.25 K is 1.23 mV of offset sigma with the first sizes and 1.16 mV with the present ones.

The first-size record came from `signoff sim benches/records/sar.toml comparator_offset --corner typical --samples 50` on the first schematic, before the bench tightened the charge tolerance. Four of its samples stopped with "timestep too small" at node vdd. Samples 9 and 36 stopped before the comparator first found the top input above the reference, and samples 12 and 35 after it, so those two still gave an offset. Sample 31 ran to the end without that decision, so its offset lay above the ramp. The first column counts the 47 samples that gave an offset in that record. For the second column the deck of each of those five samples was run again with ngspice and `.option chgtol=1e-16` added, and sample 31 also with its ramp extended to +18 mV in 0.2 mV steps. All five then finished, and sample 31 read +6.2 mV. The last two columns have no failing sample. The present column is `signoff sim -j 2 benches/records/sar.toml comparator_offset --corner typical --samples 50` with the 20u tail, 2,341 s of CPU.

| Quantity | First sizes, record | First sizes, completed | Pair resized, 40u tail | Present, 20u tail |
|---|---|---|---|---|
| Samples with an offset | 47 of 50 | 50 of 50 | 50 of 50 | 50 of 50 |
| Mean (mV) | 0.25 | 0.32 | 0.10 | 0.09 |
| Sigma (mV) | 2.65 | 2.78 | 0.91 | 0.94 |
| Lowest (mV) | -5.60 | -5.60 | -1.70 | -1.70 |
| Highest (mV) | +5.80 | +6.20 | +2.00 | +2.00 |
| Attenuation used | 0.911 | 0.911 | 0.865 | 0.865 |
| Sigma before the trim (K) | 1.66 | 1.73 | 0.60 | 0.62 |
| Sigma at 125 C after the trim (K) | 0.54 | 0.57 | 0.20 | 0.20 |
| Largest at 125 C after the trim (K) | 1.18 | 1.26 | 0.43 | 0.43 |

Sigma is the sample standard deviation with n - 1. With n in the denominator the first record gives 2.62 mV.

## Decision time

The present record is made by `signoff sim benches/records/sar.toml comparator_decision --corner typical`, on the schematic. The comparator sits with the converter's reset switches, clock buffer and output buffer, and both inputs float on 650 fF after a reset to the reference. A step of about 88 uV with alternating sign, 0.1 LSB of V_PTAT, reaches the top input while the latch is in reset. The step allows for the pair's capacitance beside the array, 60 fF of pair and switch with the first sizes and 100 fF with the present ones. The decision time is the slowest of nine from the clock's rising edge to cmp crossing half the supply.

The first-size figure comes from the deck of the same bench with the first comparator and the 60 fF allowance, run with ngspice.

| Sizes | Decision time (ns) | Smallest input (uV) |
|---|---|---|
| First | 39.7 | 88.5 |
| Pair resized, 40u tail | 99.4 | 84.7 |
| Present, 20u tail | 54.4 | 75.3 |

The present decision takes a fifth of the half clock period of 500 ns at 1 MHz.
