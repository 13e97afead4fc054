# Timestep stop in the 1x unit during a start-up

Runs of the start-up decks on the schematic stopped with "timestep too small" in xcore.xqq1_0 while the core came up: 4 of 36 with an unbounded step and trtol 1 (scratch runs), 1 of 36 with a 50 ns bound (`signoff sim -j 2 signoff/khutor_thermo.toml startup_ramp startup_dip --corner typical,slow_cold,fast_hot`, fast_hot with a step at -40 C), and 4 of 36 with a 100 ns bound. The stops fell at steps and 1 to 5 us ramps, at -40 and 125 C, with the 1x node anywhere from 0.03 to 0.71 V and nothing unusual in the circuit. Any small change of the solver settings (trtol, abstol, gmin, method, the step bound) moved a stop to another run or removed it, and self-heating switched on in the units (selft = 1) did not remove them, so the stop is a convergence failure of the npn13G2 model, not a state of the circuit.

The start-up decks bound the step at 50 ns and set chgtol 1e-16, trtol 1 and itl4 = 200, so that a step may take more Newton iterations before it is cut. With these all 36 runs of startup_step, startup_ramp and startup_dip complete (same command, twice, the second time after the last change to the start-up). A step run at slow_cold and 125 C then takes 9.6 s of CPU and a dip run 15.3 s. trim_sweep and headroom, which power the front end up with their own settings, ran at all three corners without a stop. The decks that power the whole macro up (convert, power, trimmed and supply) keep their own settings and were not rerun with this start-up.
