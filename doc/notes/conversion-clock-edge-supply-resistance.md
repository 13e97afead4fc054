# Whole-macro conversion stops at a clock edge behind the 1 ohm supply

At typical and -40 C on the schematic, the convert deck (gate netlist of sar_logic on the kit's cells, chgtol = 1e-16, maximum step 5 ns, the configuration's reltol = 1e-4 and gear integration) stops with "timestep too small" 1 ns into a rising clock edge, and ngspice names the first npn13G2 unit of the core as the device in trouble. The same deck runs at 27 and 125 C. Copies of the deck were run with one change each (`ngspice -b` in build/work/v40, typical, -40 C):

| Change | Result |
|---|---|
| none | stops at 155.001 us |
| trapezoidal integration | stops at 162.001 us |
| trapezoidal integration, reltol 1e-3 | stops at 150.001 us |
| maximum step 2 ns | stops at 159.001 us |
| abstol 1e-10 | stops at 156.001 us |
| gear of order 2 at most | stops at 155.001 us |
| 100 pF across vdd and vss inside the macro | stops at 164.001 us |
| front end fed through 100 ohm and 50 pF | stops at 155.001 us |
| logic fed through 10 ohm and 50 pF | stops at 154.001 us |
| bench supply through 1 mohm instead of 1 ohm | runs: code 466, V_PTAT 0.410034 V, -0.03 LSB |

With the front end or the logic behind its own filter the stop stays, so the named device is not where the solver fails; only a near-ideal supply node carries the run through. In the CI run named in the README the same stop came at two of the nine points of the convert bench: typical at -40 C (155.001 us, as above) and slow_cold at 27 C (157.001 us). The other seven points ran to the end, among them -40 C at slow_cold and at fast_hot, so the stop does not follow temperature. It is a solver failure at single points, not a property of the circuit that a change of the circuit was seen to move.

The architecture's source impedance of 1 ohm stays in the bench, so the two points have no figure, and conversion_typical and conversion stand in signoff/pending. The cause inside the simulator is not found.
