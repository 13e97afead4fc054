# Loop bench operating point with the latching start-up

With the redesigned start-up, benches/opamp_loop.sp on the schematic found no operating point at slow_cold and -40 C (`signoff sim -j 2 signoff/khutor_thermo.toml opamp_loop --corner typical,slow_cold,fast_hot`). Gmin stepping, source stepping and the transient fallback all failed, the last with "timestep too small", and the row printed no margin there. The other five points gave 64.6 to 70.2 degrees.

Two causes were found. The start-up first held o1 up through four 0.15/30 um devices in series, and while they were off their two inner nodes floated at 1.27 V, above the 1.08 V supply, in a power-up run at the same point (benches/startup.sp at slow_cold and -40 C with every node saved). Such nodes are set only by leakage, so the solver has little to hold them. The pull-up is now one 0.15/120 um device. The start-up also latches, by design: the second sink that kick switches in gives it hysteresis, so the start-up's state folds over as source stepping raises the supplies, and the path can jump.

With the single pull-up, a scratch copy of the deck at slow_cold and -40 C with the nodeset of V_PTAT at 0.41 V, in place of 0.5 V, found the running core and a margin of 71.9 degrees. The same deck with the device named MO in place of MO3 failed again, as did nodesets of the start-up's reference node, optran from a 60 us transient, and source stepping alone (scratch runs). With the start-up as committed, the same command found no operating point at typical and -40 C either, and the run at slow_cold and -40 C was stopped after 12 minutes without one. The other four points gave 64.6 to 70.2 degrees. The failure is open. Taking the operating point from a transient power-up with the start-up decks' solver settings, or naming and setting every inner node of the start-up, are the next steps.
