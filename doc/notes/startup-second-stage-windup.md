# Start-up release into the zero-current state

The first redesign of ptat_startup sensed a copy of a branch current and pulled the mirror gate and the cascode gate low through 1/2 um start devices, as the first cut did. Scratch runs of the front end on the schematic at typical and 27 C with a supply step (10 ns edge) drove V_PTAT to 1.12 V while the start-up held, and 0.2 us after the release the mirror gate was back at the supply and V_PTAT fell towards zero. The runs stopped there with "timestep too small".

While the start devices held the mirror gate at ground, the op-amp saw far too much current, and its first stage pulled the gate of the second stage (o1) down to 0.4 V. At the release the second stage was fully on and drove the mirror gate to the supply, which is the zero-current state where the op-amp loses its bias. Releasing at a lower current did not help. With 0.15/20 um start devices the op-amp, biased by the core at a few percent of its current, left the core creeping up from 6% of its current for 20 us in the same scratch runs.

The start-up now pulls the mirror gate and the cascode gate with limited currents (0.5 to 1.8 uA) and holds o1 at the supply through a weak pull-up while kick is high. The loop therefore always leaves the start-up with too much current, and the op-amp's first stage overrides the pull-up once the core biases it. From a supply step the front end now settles in 12.8 to 31.3 us over the corners at -40 and 125 C (startup_step, `signoff sim -j 2 signoff/khutor_thermo.toml startup_ramp --corner typical,slow_cold,fast_hot`, schematic).
