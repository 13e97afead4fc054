# Converter bench without an operating point at the slow MOS corner

The crossing runs of benches/sar_block.sp (`signoff sim benches/records/crossings.toml sar_block --corner slow_cold_low` and `--corner slow_mos_fast_passives`, drawn array extracted) stopped after 9 s with "Transient op failed, timestep too small" and "The operating point could not be simulated successfully", before the first time point. The deck started from a DC operating point with the supply, reference and clock at their levels, and with the logic in d_cosim and the comparator's latch that point has no single answer at the ss corner.

Fix: supply and reference rise from zero in 0.5 us, the clock starts at 1 us, and the transient starts with uic, as the whole-macro decks do. Both runs then finished, with codes within -0.25 to +0.06 LSB.
