# PTAT core loop unstable with a 1 pF Miller capacitor

The first op-amp (tail 0.5 uA, Miller capacitor 1 pF, nulling resistor 21 kohm) gave a phase margin of -27 degrees in benches/opamp_loop.sp at the typical corner on the schematic. The mirror gate carries about 5 pF of gate capacitance, so the second-stage pole sat near the crossover, and the bias leg feeds the mirror gate's signal straight into the second-stage current sink, which costs further phase. The tail was halved to 0.25 uA, the Miller capacitor raised to 4 pF and the nulling resistor to about 300 kohm, which gives 65 to 69 degrees at the typical, slow_cold and fast_hot corners.
