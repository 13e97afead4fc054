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

Faster decks were tried and not taken at first. A maximum step of 500 ns in place of 20 ns in the d_cosim conversions cut a conversion from 357 to 274 s, and KLU to 270 s, but a longer step into a clock edge is what made the gate-level decks stop (see the note on the clock-edge stop), and reltol 1e-3 (163 s) changed the code at typical and 27 C from 600 to 599.

## Second round

The cut above still left about 45,000 s of CPU, and the CI time of the specification is 30 minutes. Scratch runs (`ngspice -b` in build/work, typical, schematic, one deck at a time) showed where a conversion spends its time:

| Deck | Simulated | CPU |
|---|---|---|
| d_cosim conversion, 20 ns step, chgtol 1e-16 | 0 to 150 us (power-up) | 50 s |
| the same | 0 to 165 us (power-up and conversion) | 198 s |
| the same, V_PTAT from an ideal source in place of the front end | 0 to 165 us | 101 s |
| the front end alone | 0 to 165 us | 19 s |

The 15 us of the conversion cost three times the 150 us of the power-up: 19,400 of the 27,000 time points, 5,000 of them rejected, fall on the clock edges and the comparator's decisions. The d_cosim decks then do not gain much from a shorter power-up. The gate-level decks do, since their 5 ns step holds the power-up to 30,000 points.

| Change | Result | Taken |
|---|---|---|
| d_cosim conversions with the default chgtol and a 500 ns step | 80 s instead of 208 s, same code and V_PTAT within 68 uV at 27 C; but in a whole trimmed and supply run 10 of about 95 conversions stopped with "timestep too small" 120 to 170 ns after a falling clock edge | no: a stopped simulation is an ngspice error and voids its run; running it again with other settings would hide that error |
| gate-level conversion from a supply step at 0 s, with .ic on the 621 front-end nodes from the front end alone at 150 us and the clock from 20 us | 27 C: V_PTAT 0.281 V at 23 us instead of 0.528 V, code 973; -40 C with the same .ic: V_PTAT 0.200 V, then stopped at 25 us | no: the core leaves the given state and shows the start-up relaxation of the note on the supply step |
| gate-level conversion with KLU and a 10 ns step (chgtol 1e-16 kept) | each of the 9 points of the convert bench in 440 to 840 s of wall time, one core each, against about 1,600 s; the same two points stop (typical -40 C at 158.001 us, slow_cold 27 C at 154.001 us), and the seven others read within -0.56 to +0.55 LSB, as before (`signoff sim ... convert`, build/s_convert) | yes |
| `save` of the measured vectors alone in convert, power and the d_cosim decks | the same code and V_PTAT to the last digit in a scratch pair of d_cosim decks; a gate-level run had grown past 1.1 GB of memory, most of it for vectors that nothing reads | yes |

The power deck keeps Sparse and the 5 ns step: it is one run and met, and any change of solver moves its clock-edge stops.

## Result

The second .ci/run of 2026-12-24, on a clean clone with the changes of both rounds, took 4277 s on 8 cores (30,099 s of CPU) and ended SIGNOFF OPEN with the same table as the first. The power run, started late by signoff's order, was the last to finish (1695 s). The third .ci/run, one commit later and with ../shared beside the clone, took 4012 s (28,218 s of CPU) with the same table. On 2 cores the run would still take about 4 h; a further cut needs the clock-edge stop of the gate-level and d_cosim decks found, so that the longer steps of the scratch runs can be used.

## Third round

On a 2-core machine, which CI may be, 28,218 s of CPU runs about 4 h, past CI's 2 h, so the whole CI has to fit in 10,000 s of CPU. These changes were made together (finding F4 of the design review):

| Change | Effect |
|---|---|
| supply behind 1 mohm in every bench | the RTL conversions run without KLU and without a 20 ns bound; the gate-level conversions leave the convert bench |
| convert runs the logic from its RTL in d_cosim; only power keeps the gate netlist | one conversion in 79 s of CPU alone, against 427 to 826 s wall for the gate-level conversions it replaces |
| `.option xtrtol=7` in the d_cosim decks | ngspice otherwise cuts trtol to 1 for XSPICE devices |
| maximum step 1 us in every whole-macro deck; the clock edges and the truncation error set the step while the macro converts | the power-up costs about 10 s in place of 88 s at 20 ns; the nine convert codes equal those of a 20 ns bound at the three corners and -40, 27 and 125 C (scratch runs before chgtol, and the CI run named in the README with it) |
| `set num_threads=1` in every deck | ngspice's default threads gave the same result for 50% more CPU |
| one run of trimmed a corner converts its own trim reading and its 15 points, five side by side; supply converts its own trim reading | nothing passes between runs, and bench::trim_reading of the first round is gone (finding F3); 16 and 4 conversions a corner, 60 in all, in place of the 93 conversions of the two benches before |
| supply takes the fine shift from the top-plate residues of the first and last trials (bench::fine_code) in place of 12 bisection conversions a corner | 0.1 C is about 0.2 LSB, and the residue resolves far below that; it leaves out the comparator's offset, which the whole codes carry, so the bench prints the worst of both |
| front-end operating points (core_mismatch, headroom) with a 1 us bound | 3.3 s in place of 10.7 s a power-up, V_PTAT the same within 0.1 uV |
| power with chgtol 1e-16 and a 1 us bound | 225 s of CPU alone, against 1,564 s of wall time in the last CI; 15.862 uW against 16.002 uW with 5 ns breakpoints and 15.995 uW in the last CI |

Two stops came up on the way, each in one of the 69 conversions of a CI run, and are in the note "d_cosim conversions stopped at the comparator's decision": the d_cosim decks need chgtol 1e-16 again, which costs about 2.5 times the CPU of a conversion without it.

The .ci/run of 2026-12-25 named in the README took 8,733 s of CPU and 19 min 27 s on 8 cores, and ended SIGNOFF OPEN with every row that has a bench met.

## Fourth round

The drawn array, the start-up rows and the crossings add to CI, so the conversions, about 95% of its CPU, were made cheaper. Scratch runs of the convert deck of `signoff sim signoff/khutor_thermo.toml convert` with `ngspice -b`, one thread each, three at a time, on the schematic of 05a7ff7:

| Deck | Simulated | Accepted and rejected points | CPU |
|---|---|---|---|
| gear, chgtol 1e-16, 1 us bound | 0 to 150 us (power-up) | 408 and 115 | 13 s |
| the same | 0 to 165 us | 7,604 and 2,968 | 123 s |
| the same, chgtol 1e-15 | 0 to 165 us | 5,051 and 1,849 | 87 s |
| the same, abstol 1e-10 | 0 to 165 us | 5,979 and 2,208 | 81 s |
| trapezoidal, chgtol 1e-16, 1 us bound | 0 to 165 us | 5,530 and 2,002 | 85 s |

Trapezoidal integration was then run at the three corners and at -40, 27 and 125 C beside the gear deck. The gear decks read the codes of the CI run of 2026-12-25 (466, 600 and 795 at typical, 466, 599 and 793 at slow_cold, 466, 601 and 797 at fast_hot), which equal those of a 20 ns bound, and the trapezoidal decks read the same nine codes in 70 to 94 s of CPU against 104 to 141 s. The conversion decks now set `option method=trap` beside chgtol 1e-16. The looser chgtol and abstol were not taken, because the first is the setting that stopped a conversion before and the second loosens the charge balance of the floating top plates. The power deck keeps gear.

The .ci/run of 2026-12-25 with the drawn array, the repaired front end, the start-up rows of the project's configuration and the crossing case took 9,968 s of CPU (9,903 s user, 65 s system) and 23 min 43 s on 8 cores, timed with /usr/bin/time, and ended SIGNOFF OPEN with every row that has a bench met. That is within the 10,000 s by 32 s. The levers left are conversions that share a power-up where only the supply changes (three a temperature in trimmed), fewer time points in the conversion window, and a check of abstol 1e-10 against the 20 ns reference, which cut a gear deck from 123 to 81 s of CPU in the scratch runs above.

## Fifth round

The model's agreement bench adds whole-macro conversions, and the logic's flow adds a routing run, so the CI had to give back more than its 32 s of margin. A .ci/run of a clean clone at 05b1921, with the logic's ready and the flow but without the model, ran while three other jobs shared the machine, with every ngspice run timed (a wrapper on PATH, not committed). It took 11,101 s of CPU and 42 min, and the power run stopped (note on the power deck's stop). By bench:

| Bench | ngspice runs | CPU |
|---|---|---|
| trimmed | 48 conversions | 6,176 s |
| supply | 9 conversions and 3 front-end power-ups | 1,226 s |
| convert | 9 conversions | 996 s |
| power | 1 gate-level conversion, stopped at 163.5 us | 732 s |
| startup_ramp, startup_dip, startup, and the op-amp fault's reruns | 54 | 888 s |
| core_mismatch | 200 front-end power-ups | 520 s |
| trim_sweep, opamp_loop, headroom, crossings | 32 | 254 s |
| everything else (builds, pytest, flow, DRC, LVS, extraction) | | 310 s |

A conversion took 111 s in the convert bench, which started first, and 129 to 137 s in trimmed and supply, which ran five and three conversions side by side among up to 24 ngspice processes on 8 cores. Alone it takes about 95 s. So the crowding of the machine cost more than a third of the conversions' CPU.

| Change | Effect |
|---|---|
| conversions one at a time within a bench (bench::convert_all) | at most one ngspice run a bench, so signoff's own jobs set the load |
| `signoff run -j 4` on a machine of 4 cores or more | one conversion took 113.5 s alone and 115 to 128 s with 7 others beside it (scratch, typical -40 C, with the start-up of the note on ready through a supply dip) |
| `option itl4=200` in the conversion decks, as in the start-up decks | a step may take 200 iterations before it is cut; all 66 power-ups of the conversions of that run ran through with it |
| supply and agreement take the trim word from V_PTAT of a front-end power-up, as core_mismatch does | 6 conversions fewer; the word sets the gain only, and the agreement model applies whatever word the transistors are given |
| trim_sweep bounds its step at 0.5 us in place of 50 ns | 17 s a run in place of about 25 s, the same V_PTAT within 1 uV at every code |
| power deck trapezoidal with a 0.5 us bound and itl4 200 | 338 s alone, and it runs to the end |

Looser tolerances were tried and not taken. xtrtol 10 gave a tenth fewer iterations, and at the nine convert points of the earlier logic it read the same codes with the top-plate residues within 15 uV (0.02 LSB), but with the logic's ready 5 of the 66 power-ups of that run stopped with "timestep too small" in the first 1x unit (power-up to 110 us of each deck, scratch), and xtrtol 14 stopped slow_cold 27 C during the conversion. chgtol 1e-15 with reltol 2e-4 cut a conversion by a third but read slow_cold 27 C one code low (599 against 600, whose input lies 0.13 LSB above its transition). abstol 1e-10 and reltol 5e-4 stopped in the power-up. A d_cosim delay of 0.5 ns in place of 2 ns saved 1% of the iterations, and 1 ns edges from the output bridges stopped in the power-up. KLU gave no gain, since the evaluation of the MOS models takes the time: a profile of a conversion (perf) gave 47% to the PSP model and 15% to the maths library under it, and the conversion without the 112 leakage dummy units took as long.

The .ci/run of 2026-12-25 at e18801f, on a clean clone with these changes, the model's benches, the logic's bench, reset test and flow, and the bridge and comparator faults, took 9,766 s of CPU (9,665 s user, 101 s system) and 41 min 34 s on 8 cores, and gave SIGNOFF PASS for all three configurations. The run at bd01f88, with the same decks and one Icarus procedure in place of two, gave the same table in 9,316 s (9,218 s user, 98 s system) and 39 min 35 s. Its 81 conversions took 7,323 s, 90 s each on average; the README gives the split by bench. The levers left are the plan's power-ups shared by the conversions that differ only in supply (three a temperature in trimmed, about 30 power-ups of 9 s), shorter power-up ramps, and one ngspice process for the front-end operating points of a mismatch sample in place of four (about 1.4 s of start-up each).
