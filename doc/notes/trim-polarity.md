# Trim word acting the wrong way

The first trim sweep (benches/trim_sweep.sp, typical and slow_cold, schematic) gave min_step_pct = -0.36, since V_PTAT fell from 0.558 V at code 0 to 0.506 V at code 31. The trim bits drove the shorting switches directly, so a high bit shorted its segment. Each bit now drives its switch through an inverter, so a segment is shorted while its bit is low, and the same sweep rises monotonically.
