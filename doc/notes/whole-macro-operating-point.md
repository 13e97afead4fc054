# Whole-macro operating point

The whole-macro decks (convert and power with the gate netlist, and the trim benches with the logic in d_cosim) first started from a DC operating point with nodesets on the front end. That operating point is not reliable. At the typical corner on the schematic it failed at 125 C with nodesets on the mirror gate, the cascode gate and the bias leg, and with the full set of 23 front-end nodes at their 27 C values it failed at -40 and 27 C while it converged at 125 C. The direct solve never converged, even from the exact voltages of the front end alone. Source stepping found the running state only in some of these runs, and the transient operating point ended in NaN inside the npn13G2 devices of the core. Nodesets on the comparator's output latch, held initial states on the flip-flops, and more Newton iterations (itl1 = 2000) did not change this. The front end alone and the SAR converter alone each converge by source stepping, so the failure belongs to their combination. Even with every source at 0 V the operating point of the whole macro did not converge.

The decks now start from zero with uic. The supply and the reference rise together over the 100 us ramp of the specification, and the clock and the first start edge follow at 150 us, after the 50 us of start-up that the specification allows. This is how the part powers up, and it needs no nodesets. In a scratch run at typical and 27 C on the schematic, V_PTAT sat at 0.527438 V at 120 us and 0.527438 V at 140 us, equal to the operating point of the front end alone. The start-up row still checks the core from its zero-current state with its own bench.

The front end alone fares no better once mismatch is drawn. With the three gate nodesets its operating point at 27 C failed for every one of four mismatch samples at typical, and walking the temperature up from -40 C in steps of 17 C failed at the first step. The shared procedure that gives V_PTAT of the front end alone (core_mismatch and headroom) therefore also powers the front end up along the 100 us ramp from zero and reads V_PTAT from 155 to 160 us. It fails the bench if V_PTAT still moves by more than 0.1 LSB (88 uV) between 140 and 160 us.
