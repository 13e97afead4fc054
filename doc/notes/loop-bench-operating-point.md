# Loop bench operating point in the zero-current state

At slow_cold, benches/opamp_loop.sp on the schematic prints pm_deg = -180 with a loop gain of 0.2 at 10 Hz. Gmin and source stepping fail there, and ngspice's transient fallback settles the core in its zero-current state, so the margin is taken around a dead loop. An operating point from optran with a 100 us supply ramp was tried and ran for over 14 minutes without finishing, so it was taken out. This case is open; the typical and fast_hot corners and both temperature ends at typical converge directly.
