# Conversions across a supply dip

The logic takes the front end's ready through two flip-flops. While the synchronised ready is low the sequence stays idle, the array tracks and done stays low, and a conversion under way ends without done. A start that is high in idle begins a conversion, so a held start resumes conversions by itself. The record below checks both on the whole macro, on the schematic, with the logic from its RTL in d_cosim as the conversion benches run it.

## Run

The record is made by `make record-dip`, which runs `signoff sim benches/records/logic.toml conversion_dip --corner typical` (27 C, 1.2 V, trim word 16). The supply rises along the specification's 100 us ramp behind 1 mohm, the clock starts at 150 us, and start is high from 149.5 us to the end, so each result chains the next conversion. The supply dips to half (0.6 V) from 166.2 to 167.21 us with 10 ns edges, during the trials of the second conversion (E0 = 162 us). The run lasts to 225 us and took 603 s of CPU on one thread.

## Results

The input column is 1024 V_PTAT / V_REF averaged over the clock before the sample ends (E1 to E2 of that conversion).

| Conversion | E0 (us) | Done (us) | Code | Input (LSB) |
|---|---|---|---|---|
| 1 | 150 | 162.004 | 601 | 600.88 |
| 2, across the dip | 162 | none | | |
| 3 | 169 | 181.004 | 473 | 707.83 |
| 4 | 181 | 193.004 | 600 | 600.65 |
| 5 | 193 | 205.004 | 601 | 600.97 |
| 6 | 205 | 217.004 | 601 | 600.97 |

The held start resumed the conversions by itself. From the fourth conversion on, which sampled 16 us after the dip, code + 0.5 lies within 0.53 LSB of the input, and the first conversion read 0.62 LSB, as the convert bench does at 27 C.

The front end's ready did not fall. It followed the supply down to 0.59999 V and back, and stayed at the supply while V_PTAT swung between 0.10 and 1.12 V in the 15 us after the dip. The second conversion ended without done only because the bridges into d_cosim have a fixed threshold of half the nominal supply, 0.6 V, which the dipped supply sits on: the buffered clock and ready hovered at the threshold and the RTL sampled ready low. The third conversion then sampled V_PTAT while it still rang, and gave a done with code 473, 235 LSB (117 K) from its input. So this run does not show the held sequence that the design intends, and the design note on ready through a supply dip gives the cause. Only the typical corner at 27 C was run.
