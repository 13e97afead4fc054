# Conversions stopped by the shunt conductance

With the comparator resized for its offset budget, conversions of the trim benches (logic in d_cosim, schematic) began to stop with "timestep too small", and ngspice named the first npn13G2 unit of the core as the device in trouble. One conversion of the supply bench (typical, 27.56 C, 1.2 V) stopped at 154.573 us, 73 ns into the decision of bit 9, and two of the trimmed bench at slow_cold and 1.08 V stopped at 160.6 us (-40 C) and 163.8 us (125 C). Each stop repeated when its deck was run again on its own.

The configuration then set rshunt = 1e12 for the operating point with floating top plates (see the note on it). Copies of the failing decks were run with one change each:

| Change | 27.56 C, typical | 125 C, slow_cold |
|---|---|---|
| none | stops at 154.573 us | stops at 163.824 us |
| abstol = 1e-10 | runs (code 601) | stops at 163.824 us |
| gmin = 1e-10 | stops at 154.573 us | not run |
| npn13G2 self-heating on | stops at 161.6 us | not run |
| trapezoidal integration | runs (code 601) | runs (code 793) |
| chgtol = 1e-16 | runs | runs (code 793) |
| maximum step 5 ns | runs | runs (code 793) |
| no rshunt | runs (code 601) | runs (code 793) |

Every run that finished read the same code, with V_PTAT equal within 7 uV. The decks no longer need an operating point with floating nodes, since they power up from zero with uic, so rshunt is dropped from the configuration. The cause inside the models is not known.

Without rshunt the stops came back in other places. At typical on the schematic, the supply bench's trim conversion (27 C, 1.2 V, logic in d_cosim, maximum step 20 ns) stopped at 161.597 us with the same device named, and the whole-macro convert deck (gate netlist, chgtol = 1e-16, maximum step 5 ns) stopped at -40 C at 155.001 us. The trim conversion ran to the end with chgtol = 1e-16 added (done at 164.002 us), so every conversion deck of the trim benches now sets it too.
