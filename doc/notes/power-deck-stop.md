# Power deck stopped once the logic took ready

The power bench runs one conversion with the logic's gate netlist on the kit's cells. After the logic gained its ready input and its two synchronising flip-flops, the .ci/run of 2026-12-25 that first held them stopped the power run at typical with "timestep too small" at 163.5 us, in the first 1x unit of the core (xqq1_0), during the last trial of the conversion. The deck and the front end were unchanged. Only the gate netlist had changed, by 5 cells.

Scratch runs of the same deck (`ngspice -b` on the run folder's deck, typical, 27 C):

| Integration | Step bound | itl4 | Result | CPU |
|---|---|---|---|---|
| gear | 1 us | 10 | stopped at 163.5 us | 732 s (in CI) |
| trapezoidal | 1 us | 10 | stopped at 152.0 us | 93 s |
| gear | 0.5 us | 10 | stopped at 152.5 us | 163 s |
| gear | 2 us | 10 | stopped during the power-up | 35 s |
| trapezoidal | 0.5 us | 10 | 18.595 uW | 306 s |
| gear | 1 us | 200 | 18.606 uW | 466 s |
| trapezoidal | 0.5 us | 200 | 18.614 uW | 338 s |

Cause: the npn13G2 model's convergence failure of the note on the timestep stop, which any change of the circuit or of the solver settings moves from one run to another.

Fix: the power deck integrates with the trapezoidal rule, as the conversion decks do, with a 0.5 us bound and 200 iterations a step (itl4), the setting that carried every start-up run. The power drawn is 18.614 uW against 18.529 uW before the logic took ready. Since 200 iterations a step also carried the gear deck through, the conversion decks take the same setting (note on the CI run time, fifth round).
