# Loop phase margin with the larger mirror

The loop bench's circuit with the resized core and the first cut's op-amp, run at typical and 27 C on the schematic, gave a phase margin of 23.6 degrees with the crossover at 304 kHz, against 68.7 degrees at 61 kHz for the first cut.

Near weak inversion the mirror's gm/I is about three times the first cut's, which raises the loop gain, and its gates load the op-amp's output with about 9 pF against 4.6 pF, which lowers the output pole. Halving the op-amp's tail current lowered the crossover but moved V_PTAT by 0.4%, a systematic offset, so the input stage is unchanged. The second stage now runs at twice its current (M7A to M7D, M6 64 um by 8 um in 16 fingers, the same density as the load mirror), the Miller capacitor is 100 um by 100 um (about 15 pF) and the nulling resistor is 0.5 um by 230 um (about 120 kohm), whose zero sits below the crossover. A nulling resistor of 0.5 um by 300 um or more, or a capacitor of 80 um with 240 um, lost the running core in the transient operating point at fast_hot and -40 C, and was not taken.

The bench then reads 70.8 and 73.2 degrees at typical, 72.3 degrees at slow_cold and -40 C, and 68.1 and 70.7 degrees at fast_hot, at -40 and 125 C. The extra second-stage current adds about 1.2 uA at typical.
