# Crossing records

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings` (`signoff run benches/records/crossings.toml`) or by `signoff sim` of the same configuration one bench at a time. The configuration holds four corners of its own beside the three of the specification, and includes signoff/crossings.toml, the case kept in CI.

| Corner | MOS | Passives and npn13G2 | Supply | Temperature |
|---|---|---|---|---|
| slow_cold_low | ss | typical | 1.08 V | -40 C |
| fast_hot_low | ff | typical | 1.08 V | 125 C |
| slow_mos_fast_passives | ss | bcs | 1.08 V | 27 C |
| fast_mos_slow_passives | ff | wcs | 1.32 V | 27 C |

The front-end benches (startup, opamp_loop, trim_sweep) also run at -40 and 125 C at every corner. Each row holds the specification's limit where one applies and the design plan's budget otherwise. Every figure is from the schematic, with the drawn array extracted where the converter takes part.

## Results

The runs below were made with `signoff sim benches/records/crossings.toml BENCH --corner ...`, each bench at all four corners: the front-end benches on 2026-12-26 with the present op-amp, whose second-stage sinks take a filtered bias, and the comparator and converter benches on 2026-12-25 with the present comparator and the drawn array. Figures are the worst of each corner.

| Bench and row | slow_cold_low | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives | Limit | Result |
|---|---|---|---|---|---|---|
| startup, settle_us (-40 and 125 C) | 37.85 | 24.75 | 32.25 | 31.05 | at most 50 us | met |
| opamp_loop, pm_deg (-40 and 125 C) | 66.5 | 68.4 | 64.3 | 70.7 | at least 55 deg | met |
| opamp_loop, gm_db (-40 and 125 C) | 28.2 | 27.5 | 26.4 | 29.0 | at least 10 dB | met |
| opamp_loop, peak (-40 and 125 C) | 1.020 | 1.017 | 1.030 | 1.010 | at most 1.3 | met |
| trim_sweep, min_step_pct (-40 and 125 C) | 0.286 | 0.290 | 0.287 | 0.293 | at least 0 % | met |
| comparator_offset, offset_mv | -0.0001 | -0.0001 | -0.0001 | -0.0001 | within 1.16 mV | met |
| comparator_decision, decision_ns | 109.5 | 179.5 | 109.0 | 47.8 | at most 400 ns | met |
| sar_block, code_error_lsb | -0.25 to +0.06 | -0.99 to -0.25 | -0.25 to +0.06 | +0.01 to +0.75 | within 2 LSB | met |
| sar_block, settle_lsb | -0.04 to +0.08 | -0.60 to -0.44 | -0.04 to +0.02 | -0.03 to +0.04 | within 0.05 LSB | missed at slow_cold_low and fast_hot_low |

The comparator offset is read without mismatch, so it shows only that the latch still decides at the ramp's centre. Its random part is in "Comparator records".

## Mended

The first run of the comparator's benches found no decision at fast_hot_low: the output stayed at its reset value over the whole offset ramp, and the slowest decision at 0.1 LSB took 378 ns. The tail now carries about 1 uA in place of 0.5 uA (design note "Comparator without a decision at ff, 125 C and 1.08 V"), and the table above is from the mended comparator. The same case runs again whenever the crossing configuration runs, and the comparator's rows stand in it.

The converter bench first stopped before its first time point at slow_cold_low and slow_mos_fast_passives, because its operating point did not converge at the slow MOS corner. The deck now ramps its supply and reference in 0.5 us and starts with uic (design note "Converter bench without an operating point at the slow MOS corner").

## Not mended

Two settling figures miss the design plan's budget of 0.05 LSB, while every code stays within the conversion rows' 2 LSB.

At slow_cold_low the second conversion, which tracks 0.41 V after a result at 0.70 V in the 2 us between back-to-back conversions, reads the bus 0.084 LSB above its source. A conversion started by a single pulse tracks for far longer than 2 us, so only chained conversions at the slow and cold crossing see it.

At fast_hot_low every conversion reads the bus 0.44 to 0.60 LSB below its source. This is leakage, not settling. A scratch run of the tracking bus alone at that corner read 0.53 mV below a 0.70 V source behind 110 kohm, about 5 nA, and 0.06 mV above it with the drivers' NMOS pull-downs taken out, so the stacked minimum-length pull-downs of the eleven drivers carry it (design note "Tracking bus reads low at ff and 125 C"). Longer pull-downs leak more in this kit (7 mV with 0.5 um), narrower ones too (0.70 mV with 0.15 um), and a third device in the stack halves it (0.29 mV). In the macro the same current leaves the output leg ahead of R2, so V_PTAT reads about 0.3 K low at 125 C in the fast corner, which the specification's fast_hot corner carries as well. Both items stand in signoff/pending.
