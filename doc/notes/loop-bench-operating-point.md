# Loop bench operating point in the zero-current state

At slow_cold, benches/opamp_loop.sp on the schematic once printed pm_deg = -180 with a loop gain of 0.2 at 10 Hz. Gmin and source stepping failed there, and ngspice's transient fallback settled the core in its zero-current state, so the margin was taken around a dead loop. An operating point from optran with a 100 us supply ramp was tried and ran for over 14 minutes without finishing, so it was taken out.

The bench now sets rshunt = 1e20, which removed the shunt that the configuration then carried, and solves at reltol 1e-3. The configuration has since dropped the shunt, so the setting only keeps the bench as it was run. The bench as it stands reaches the running core at every point of `signoff sim -j 2 signoff/khutor_thermo.toml opamp_loop --corner typical,slow_cold,fast_hot --at temp=-40,125` on the schematic. Gmin stepping still fails at slow_cold and -40 C, but source stepping completes and lands on the transfer line (V_PTAT 0.4100 V against 0.4099 V, branch tops 0.16 mV apart), and the margin there is 70.1 degrees. No further nodesets were needed.

The bench has since become a command bench that takes its operating point from a power-up, because these settings miss the running core with the resized output mirror (note "Front-end operating points with the mirror near weak inversion").
