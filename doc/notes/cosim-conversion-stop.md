# d_cosim conversions stopped at the comparator's decision

In the first .ci/run with the RTL logic in every conversion deck, one of the 69 conversions stopped: the trimmed bench's point at slow_cold, 125 C and 1.32 V, with "Timestep too small; time = 159.622 us ... trouble with" the first npn13G2 unit of the core, 122 ns after the falling clock edge at which the comparator fires. The decks had the supply behind 1 mohm, a 1 us maximum step, xtrtol 7, the Sparse solver and the default charge tolerance.

The stop repeats in the same deck run alone. Copies with one change each (`ngspice -b` in build/scratch, slow_cold, 125 C, 1.32 V, schematic; V_PTAT gives 794.81, the residue after the last decision 794.76):

| Change | Result | CPU alone |
|---|---|---|
| none | stops at 159.622 us | |
| maximum step 20 ns | code 795 | 69 s |
| maximum step 50 ns | code 795 | 46 s |
| maximum step 200 ns | code 795 | 37 s |
| KLU | code 795 | 30 s |
| chgtol 1e-16 | code 794 | 75 s |
| trapezoidal integration | code 794 | 25 s |

First fix, not kept: KLU. The trimmed bench at slow_cold ran through with it, but in the next .ci/run the convert bench at slow_cold and 27 C stopped in the same way, at 163.617 us, 117 ns after the falling edge, where the first run with Sparse had converted. The time points before that stop were 10 to 20 ns apart. A change of solver moves the stop and does not remove it, as it did in the gate-level decks (note on the clock-edge stop).

Cause, as far as the runs show: the stops come 115 to 125 ns after the comparator's clock, which is when a decision on a residue of a fraction of an LSB regenerates (the comparator records give 99 ns at 0.1 LSB). ngspice's charge tolerance, 1e-14 C by default, is 10 V on a 1 fF latch node, so the truncation error of those nodes does not limit the step, and 10 ns steps cross a regeneration that takes tens of picoseconds. The solver named a core transistor, not the comparator, as in every stop seen so far; that the latch is where it fails is inferred from the timing and not shown.

The d_cosim decks had carried chgtol 1e-16 before, against the same kind of stop (note on the conversions stopped by the shunt conductance). It was dropped when the supply moved to 1 mohm, since finding F2 of the design review keeps such work-rounds only where they are still needed; this run shows that they are.

Fix: chgtol 1e-16 again (0.1 V on 1 fF) in every d_cosim conversion deck, with Sparse and the 1 us bound. With it the trimmed bench at slow_cold and the convert bench at slow_cold ran through (`signoff sim ... --corner slow_cold` on a copy of the project). The convert codes, 466, 599 and 793, equal those of a 20 ns maximum step. The trimmed codes equal those of a 20 ns maximum step with the default charge tolerance at 14 of 15 points; at 125 C and 1.32 V chgtol reads 794 and the 20 ns run 795, where the residue puts the input at 794.76, so the run with the tighter tolerance gives the right code. The cost is about 2.5 times the CPU of a conversion with the default tolerance (75 s against 30 s alone, 1636 s for the 16 conversions of the trimmed bench at slow_cold, five side by side).
