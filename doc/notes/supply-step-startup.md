# No start-up from a supply step

A trim sweep with the supply switched on as a step at t = 0 (benches/trim_sweep.sp at typical and slow_cold on the schematic, before its supply was given a ramp) left V_PTAT near 0 V with short bursts to 0.38 to 0.54 V, which points to a relaxation between the start-up circuit and the op-amp. The front end does start from the 100 us ramp that the specification names, and the trim sweep now uses that ramp. The step case is not fixed.

A 20 us ramp does not start it either. In scratch runs of the whole macro at typical and -40 C on the schematic, with vdd and vref ramped over 20 us, V_PTAT read -2 mV at 40 us and 0.08 to 0.13 V at 55 us, against 0.410 V when the ramp takes 100 us.

The start-up is now redesigned (notes on the start-up release, the sense node's leakage and the timestep stop). It compares a copy of a branch current, taken through the mirror and cascode gates, with a reference of its own, pulls both gates with limited currents, and holds the op-amp's second stage off while it acts, so the loop leaves it with too much current rather than too little. From a supply step with a 10 ns edge, from ramps of 1, 5, 20 and 100 us, and from a 1 us dip to half the supply, the front end now settles within 31.3 us at every corner at -40 and 125 C, with ready high at the end (rows startup_step, startup_ramp and startup_dip, `signoff sim -j 2 signoff/khutor_thermo.toml startup_ramp startup_dip --corner typical,slow_cold,fast_hot`, schematic). The slowest case is slow_cold at 125 C after a step or a 1 us ramp. With 0.5 pF more on the mirror gate and 0.3 pF more on the cascode gate, as larger mirror legs would add, the step, the 1 and 5 us ramps and the dip still settle within 21.6 us at slow_cold and typical at -40 C (scratch copy of the front end, same benches). The whole macro was not rerun from a step.
