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

A second set of scratch runs copied the two stopping decks of that CI run (`ngspice -b` in build/work/exp, one change each; a maximum step of 100 ns reaches the stop in about 3 minutes instead of 20):

| Deck | Change | Result |
|---|---|---|
| typical, -40 C | KLU in place of Sparse | runs: code 466, -0.03 LSB, 1686 s of CPU |
| typical, -40 C | KLU, maximum step 10 ns | runs: code 466, -0.03 LSB, 992 s |
| typical, -40 C | KLU, maximum step 20 ns | stops at 153.000 us |
| typical, -40 C | KLU, maximum step 100 ns | stops at 152.000 us |
| typical, -40 C | KLU, 100 ns, breakpoints every 5 ns from 149 us | stops at 159.001 us |
| typical, -40 C | itl4 = 100 | stops at 155.001 us |
| slow_cold, 27 C | KLU | stops at 159.001 us |
| typical, -40 C, 100 ns | vdd of the logic taken from the ideal source | runs past 154 us |
| typical, -40 C, 100 ns | vdd of sar_adc taken from the ideal source | runs past 154 us |
| typical, -40 C, 100 ns | vdd of the front end taken from the ideal source | stops at 152.000 us, trouble with node vdd |
| typical, -40 C, 100 ns | bench supply through 1 mohm | runs past 154 us |
| typical, -40 C, 100 ns | gmin 1e-9; rshunt 1e9; cshunt 1e-17 or 1e-16; trapezoidal | each stops at 152 to 153 us |
| typical, -40 C, 100 ns | the 256 npn13G2 of the core as npn13G2_5t with the thermal node on vss | stops at 152.000 us |

KLU carries one of the two points and not the other, so it is not a cure. The convert deck later took KLU with a 10 ns step to halve its CPU time (see the note on the CI run time); with it the same two points stop, at 158.001 us (typical, -40 C) and 154.001 us (slow_cold, 27 C), and the other seven read as before. Why the scratch run of the table with KLU and 10 ns ran through at typical -40 C, while the convert deck with the same two settings stops there, was not found. The stop needs the logic and sar_adc on one node behind the 1 ohm: with either of them fed from the ideal source, or the 1 ohm made 1 mohm, the run goes on. In the run just before the stop, internal nodes of the logic's flip-flops sit 0.11 V above vdd and 0.14 V below ground and relax by a few mV every 65 ns; whether they take part in the stop was not tested.

The architecture's source impedance of 1 ohm stays in the bench, so the two points have no figure, and conversion_typical and conversion stand in signoff/pending. The cause inside the simulator is not found.

## Later: the supply behind 1 mohm

Every bench now feeds vdd through 1 mohm, which stands for a near-ideal supply grid: the stop above, and the same stop of the gate netlist alone behind 10 mohm to 10 ohm (tool notes), leave no resistance at which kit cells run reliably. The convert bench now runs the logic from its RTL in d_cosim, with kit cells on every pin, with Sparse and chgtol 1e-16 (without chgtol a conversion stopped at the comparator's decision; note "d_cosim conversions stopped at the comparator's decision"). In that form typical -40 C and slow_cold 27 C, the two points that stopped, convert to 466 and 599 (see the convert bench in the CI run named in the README), and all nine points read within -0.49 to +0.41 LSB.

The power bench keeps the gate netlist, since its row is the power of the logic on transistors. Behind 1 mohm it still stops with "timestep too small" between 153 and 154.5 us without chgtol 1e-16 (maximum step 1 us or 5 ns, Sparse or KLU, with or without breakpoints every 5 ns; scratch runs at typical, schematic), and runs to the end with it: 15.862 uW in 453 s of CPU. chgtol 1e-16 stays in that deck alone, set inside its control block with the reason beside it.
