# Front-end operating point in the whole macro

In the whole-macro decks the operating point at 27 C did not converge: gmin stepping failed, and source stepping then either failed or found the core's zero-current state. The solve took 116 s before it gave up. The decks that carry the whole front end (convert, power, and the trim benches through their shared procedure) now set nodesets on the mirror gate, the cascode gate, and the bias leg, taken from the operating point of the front end alone at 27 C, and skip gmin stepping (gminsteps = 0). Nodesets on the branch tops and V_PTAT as well held only near 27 C (the op failed at 125 C), while the three gate nodes alone, which move by under 45 mV from -40 to 125 C, converge at -40, 27 and 125 C in under 2 s for the front end alone. The operating point then converges directly in about 20 s and lands in the running state (V_PTAT 0.527 V at 27 C, 0.410 V at -40 C, 0.700 V at 125 C). The start-up of the core from the zero-current state is checked by the startup bench, which ramps the supply and uses no nodesets.
