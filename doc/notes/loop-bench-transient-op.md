# Loop bench without an operating point at typical

`signoff sim -j 1 signoff/khutor_thermo.toml opamp_loop --corner typical` on the schematic gave no phase margin at -40 C or at 125 C, and the row was reported as not measured. At both temperatures ngspice's transient operating point (optran along the 100 us supply ramp) stopped at once with "Transient op failed, timestep too small", with every node but the supply source at NaN, so the deck printed its fallback pm_deg = -180 and no AC result.

The same command on the tree before the op-amp was redrawn with wires gave the same logs line for line, from the same cell netlists, so the drawing is not the cause. The bench has taken its operating point from optran since the front-end records moved to power-ups. The earlier setup in the note on the loop bench's operating point, with source stepping, reached the running core at every point.

The cause is not found and no scratch run has separated it. The failure is open. Running the bench as of the power-up change alone, and optran with a shorter first step or with gmin and source steps before the transient, are the next steps.
