# CI run over its time

The .ci/run of 2026-12-24 took 7408 s on 8 cores (58,175 s of CPU), longer than the 7200 s that CI allows, so a landing with it was stopped before signoff printed its rows. The start and end times of each run folder of that run give the CPU by bench:

| Bench | Runs | Conversions | CPU |
|---|---|---|---|
| trimmed | 45 | 90 in d_cosim | 26,106 s |
| convert | 9 | 9 with the gate netlist | 14,471 s |
| supply | 3 | 57 in d_cosim, three side by side | about 17,000 s |
| power | 1 | 1 with the gate netlist | 1,882 s |
| core_mismatch, headroom, startup, trim_sweep, opamp_loop | 74 | none | about 1,100 s |

Two things cost the most for what they gave. Every point of trimmed and every corner of supply converted the same trim reading again, at 27 C and 1.2 V with word 16: 48 conversions of one deck for each corner. And the supply bench bisected over the whole 3 C window at each supply, although its whole code at 27 C already says on which side of 27 C the next code begins.

Fix: the trim reading is converted once for each corner and sample of a run, by the first point to claim it, and the others of trimmed and supply read its code (bench::trim_reading; the reading point's log names the run that converted it). The supply bench bisects the half of the window that the whole code points to, in four steps, which leaves the same 0.09 C as five steps over the whole window. Together these drop 54 of the 147 d_cosim conversions, leaving 93. The decks themselves, their solver settings and their time lines are unchanged, so every deck that ran before and is still run runs as it did.

Faster decks were tried and not taken. A maximum step of 500 ns in place of 20 ns in the d_cosim conversions cut a conversion from 357 to 274 s, and KLU to 270 s, but a longer step into a clock edge is what made the gate-level decks stop (see the note on the clock-edge stop), and reltol 1e-3 (163 s) changed the code at typical and 27 C from 600 to 599.
