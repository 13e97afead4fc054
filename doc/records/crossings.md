# Crossing records

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings` (`signoff run benches/records/crossings.toml`) or by `signoff sim` of the same configuration one bench at a time. The configuration holds four corners of its own beside the three of the specification.

| Corner | MOS | Passives and npn13G2 | Supply | Temperature |
|---|---|---|---|---|
| slow_cold_low | ss | typical | 1.08 V | -40 C |
| fast_hot_low | ff | typical | 1.08 V | 125 C |
| slow_mos_fast_passives | ss | bcs | 1.08 V | 27 C |
| fast_mos_slow_passives | ff | wcs | 1.32 V | 27 C |

The front-end benches (startup, opamp_loop, trim_sweep) also run at -40 and 125 C at every corner. Each row holds the specification's limit where one applies and the design plan's budget otherwise. Every figure is from the schematic, with the drawn array extracted where the converter takes part.

## Results
