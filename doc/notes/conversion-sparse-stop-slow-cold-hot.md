# d_cosim conversion stopped at slow_cold, 125 C and 1.32 V

In the first .ci/run with the RTL logic in every conversion deck, one of the 16 conversions of the trimmed bench at slow_cold stopped: "Timestep too small; time = 159.622 us ... trouble with" the first npn13G2 unit of the core, 122 ns after the falling clock edge at which the comparator fires. The deck had the supply behind 1 mohm, a 1 us maximum step, xtrtol 7 and the Sparse solver. The other 68 conversions of that run converted.

The stop repeats in the same deck run alone. Copies with one change each (`ngspice -b` in build/scratch, slow_cold, 125 C, 1.32 V, schematic; V_PTAT gives 794.81):

| Change | Result | CPU |
|---|---|---|
| none | stops at 159.622 us | |
| maximum step 20 ns | code 795 | 69 s |
| maximum step 50 ns | code 795 | 46 s |
| maximum step 200 ns | code 795 | 37 s |
| KLU | code 795 | 30 s |
| chgtol 1e-16 | code 794 | 75 s |
| trapezoidal integration | code 794 | 25 s |

The residue after the last decision is 0.19 mV, 0.24 LSB, so the input lies at 794.76 by the residue and 794.81 by V_PTAT, and the comparator decides within its offset; 794 and 795 are both within 0.25 LSB of the input.

Fix: KLU in every d_cosim conversion deck (bench::conversion_deck and benches/convert.sp), with the 1 us bound kept. The trimmed bench at slow_cold then ran through with KLU, and gave the same codes as with a 20 ns maximum step and Sparse at 14 of 15 points (`signoff sim ... trimmed --corner slow_cold` on two copies of the project). At 85 C and 1.32 V KLU read 714 and the 20 ns run 715, where the residue puts the input at 714.95, 0.05 LSB below the transition. A code of an input that close to a transition follows the solver; the check against the 20 ns reference therefore asks for equal codes, or a residue within 0.1 LSB of the transition. The CPU of that bench fell from 1525 s with 20 ns to 634 s with KLU and 1 us.

Like the stops of the gate-level decks, this is a failure of the solver at one point. KLU is not shown to cure it everywhere; a stop is an ngspice error and fails its run, so another one cannot pass unseen.
