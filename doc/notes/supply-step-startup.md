# No start-up from a supply step

A trim sweep with the supply switched on as a step at t = 0 (benches/trim_sweep.sp at typical and slow_cold on the schematic, before its supply was given a ramp) left V_PTAT near 0 V with short bursts to 0.38 to 0.54 V, which points to a relaxation between the start-up circuit and the op-amp. The front end does start from the 100 us ramp that the specification names, and the trim sweep now uses that ramp. The step case is not fixed.

A 20 us ramp does not start it either. In scratch runs of the whole macro at typical and -40 C on the schematic, with vdd and vref ramped over 20 us, V_PTAT read -2 mV at 40 us and 0.08 to 0.13 V at 55 us, against 0.410 V when the ramp takes 100 us.
