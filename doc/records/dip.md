# Conversions across a supply dip

The logic takes the front end's ready through two flip-flops. While the synchronised ready is low the sequence stays idle, the array tracks and done stays low, and a conversion under way ends without done. A start that is high in idle begins a conversion, so a held start resumes conversions by itself. The front end's ready is the start-up's release delayed by a copy of the core current discharging a capacitor, and a supply-drop detector in the start-up resets that delay while the supply sits a threshold below its held level. The records below check ready on the front end alone and the held sequence on the whole macro, on the schematic, with the logic from its RTL in d_cosim as the conversion benches run it.

## Ready on the front end

The ready_dip record deck powers the front end up along the 100 us ramp and dips the supply to half from 150 to 151.01 us with 10 ns edges, as the startup_dip row does. It prints the time from the dip's start until ready falls below 0.15 V, the time from the dip's end until ready rises through 0.6 V, and the settling of V_PTAT to 0.5 LSB as the row counts it. The row at 27 C comes from the deck itself (`signoff sim benches/records/frontend.toml ready_dip --corner typical`, 24.6 s of CPU), the others from scratch runs of the front end on the schematic with the same stimulus and measures (20 to 30 s of CPU a run).

| Corner | Temperature (C) | Ready low after (us) | Ready high after (us) | V_PTAT settled after (us) |
|---|---|---|---|---|
| typical | -40 | 0.08 | 28.8 | 17.4 |
| typical | 27 | 0.07 | 25.0 | 16.9 |
| typical | 125 | 0.05 | 20.6 | 14.7 |
| slow_cold | -40 | 0.28 | 31.0 | 20.5 |
| slow_cold | 125 | 0.10 | 22.8 | 18.5 |
| fast_hot | -40 | 0.04 | 26.2 | 16.4 |
| fast_hot | 125 | 0.03 | 16.8 | 10.0 |

Ready rises at least 4.2 us after V_PTAT has settled, the least margin being at slow_cold 125 C. The delay adds 8 nA to the front end's supply current at typical 27 C (13.708 against 13.700 uA) and 0.10 uA at fast_hot 125 C, which is more than the copy current and points to leakage of the added NMOS devices (same scratch runs, averaged over 140 to 149 us). From a supply step ready rises 41.0 us (typical -40 C) and 45.1 us (slow_cold -40 C) after the step, after V_PTAT has settled and within the 50 us that the start-up rows allow (scratch runs of the startup_ramp deck with a measure on ready).

## Conversions on the whole macro

The record is made by `make record-dip`, which runs `signoff sim benches/records/logic.toml conversion_dip --corner typical` (27 C, 1.2 V, trim word 16). The supply rises along the specification's 100 us ramp behind 1 mohm, the clock starts at 150 us, and start is high from 149.5 us to the end, so each result chains the next conversion. The supply dips to half (0.6 V) from 166.2 to 167.21 us with 10 ns edges, during the trials of the second conversion (E0 = 162 us). The run lasts to 225 us and took 517 s of CPU on one thread, with the build. Because ready holds the sequence after the dip, fewer than six conversions give a done, and the bench lists done_time as a measure that may fail.

The input column is 1024 V_PTAT / V_REF averaged over the clock before the sample ends (E1 to E2 of that conversion).

| Conversion | E0 (us) | Done (us) | Code | Input (LSB) |
|---|---|---|---|---|
| 1 | 150 | 162.004 | 601 | 600.88 |
| 2, across the dip | 162 | none | | |
| 3 | 195 | 207.004 | 601 | 600.88 |
| 4 | 207 | 219.004 | 601 | 600.97 |

Ready fell below 0.3 V at 166.27 us, 70 ns into the dip, and rose through 0.6 V at 192.21 us, 25.0 us after the dip ended (read again from the run's raw file). So the conversion across the dip ended without done and the sequence stayed idle while V_PTAT rang. The held start then resumed the conversions by itself. The first conversion after the dip read the same code as the one before it, and every code + 0.5 lies within 0.62 LSB of its input, as the convert bench gives at 27 C. Only the typical corner at 27 C was run.
