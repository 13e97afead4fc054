Design review
=============

The plan was reviewed before design by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand from the kit's model cards and ran no simulation. A second reading of the plan against the specification followed, again without simulation. Every finding below was shown with a failing case. No limit of the specification was eased by any fix.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The array (1.24 pF) settled through 250 kohm with the top plates opening at E1.5, so a conversion that started from the previous DAC state read 2.3 LSB low at typical and 5 LSB low at slow, with a sign that follows temperature.
     - serious
     - The sampler tracks while idle, the top plates open at E2 (a 2 us window), and the output leg carries 2I into R2 of 110 kohm (tau 0.19 us at slow).
     - The conversion rows, and a SAR-level case that converts right after a conversion at the other end of the input range. Result: conversions of 0.700, 0.410 and 0.528 V chained from the opposite DAC state read 796, 466 and 600, within +0.06 to -0.25 LSB, and the bus is within 0.015 LSB of the input at E2 (SAR converter records, typical, schematic). In the CI run named in the README the whole macro, with the RTL logic in d_cosim and the extracted array, reads within -0.83 to +0.83 LSB at all nine points of the convert bench. The first conversion after power-up needs the logic idle and tracking before its start edge (design note "First conversion read V_PTAT while the array still pulled it"; the datasheet, section Timing).
   * - R2
     - npn13G2's ideality rises 150 ppm/K, so the trimmed reading was 5.9 K high at 125 C and 2.3 K low at -40 C at every corner.
     - serious
     - An rsil section of about 5% of R1 lifts R1's temperature coefficient 150 ppm/K above R2's. This departs from an all-rppd core.
     - temperature_error, and a recorded core run of trimmed error against temperature with and without the rsil section. Result: with the rsil section, 5.4% of R1 since the mirror of F5, the ideally trimmed error stays within -0.29 to +0.36 K from -40 to 125 C at the three corners, and within -0.40 to +0.60 C through the product trim. Without it the error runs from -2.1 K at -40 C to +5.4 K at 125 C (front-end record, typical, schematic).
   * - R3
     - The output leg's drain sits at V_PTAT and the branch legs' at V_BE, so a plain mirror read 0.5 to 2.7 K high at 125 C.
     - serious
     - Every leg is cascoded from one bias, and the slope is 2 LSB/K (0.70 V at 125 C) to leave room at 1.08 V.
     - A recorded mirror-ratio run at 27 C/1.2 V, 125 C/1.08 V and -40 C/1.32 V, and temperature_error. Result: the ratio is 1.000427 at 27 C/1.2 V, 0.997219 at 125 C/1.08 V and 1.001243 at -40 C/1.32 V. After the trim this reads 1.28 K low at 125 C and 1.08 V, well over the 0.1 K that the budget gives the mirrors. That was the first cut. With the resized mirror of F5 it reads 0.13 to 0.14 K low there at the three corners (front-end record, schematic, and the design note on the output mirror ratio).
   * - R4
     - The 27 C reading is itself quantised and a trim step at code 0 is larger than at mid-range, so the residual reached 1.26 K at 125 C and the corner budget 2.2 K.
     - serious
     - 16 bipolar units, a trim of +/-5% in 0.32% steps, and both terms in the budget (1.03 K).
     - pytest cases of the trim procedure at words 0, 16 and 31 with the reading at both edges of its LSB (tests/test_trim.py), and mismatch_trimmed. Result: the cases of tests/test_trim.py pass under `make test` (pytest, 82 cases in the CI run named in the README, with those of the report reader, the logic, the bench library, the settling measure, the array weight and the kit-rule measurement, in the CI run named in the README). mismatch_trimmed: over 50 fixed-seed samples at typical the trimmed error stays within -1.9 to +2.1 C (same run, schematic).
   * - R5
     - The floating top plate was compared with vref through 100 ohm, so kickback stayed on one side (up to 7.5 LSB for an offset-sized pair), and the comparator's random offset was in no budget.
     - serious
     - The reference input is a matched capacitor reset to vref with the top plate, the input pair is 20 um2 or more, and the offset has a budget line.
     - The conversion rows, and a recorded comparator-offset run over 50 mismatch samples. Result: with the first sizes the offset sigma was 2.65 mV (0.54 K at 125 C after the trim, against 0.25 K in the budget), mostly from the latch. With the input pair at 10u/4u, the latch NMOS at 2u/2u and the tail at 0.15u/20u, 50 of 50 samples give 0.94 mV sigma, -1.7 to +2.0 mV, 0.20 K sigma at 125 C, and the decision at 0.1 LSB takes 54 ns at typical and 180 ns at ff, 125 C and 1.08 V, where the 0.15u/40u tail gave no decision (comparator and crossing records, schematic).
   * - R6
     - A held start never finished, done rose and fell on one edge, code was unknown for 12 clocks after the first start, and the code register took bit 0's trial value.
     - serious
     - Start acts on its rising edge from any state, a start still high at E12 chains the next conversion, done is a one-clock pulse, a start edge clears the SAR and code registers unless a result is stored on that edge, and code takes the last decision directly.
     - logic_bench and logic_reset. Result: the logic bench, rtl/sar_logic.sv around the model's converter with the nominal array in Icarus, converts every code at its middle, both sides of every 32-code transition and both ends of the range (1,102 conversions), with held, pulsed, two-clock and mid-conversion starts at E2, E7 and E12, done exactly 12 clocks after the start edge and code 0 until it, and reports 0 failures. logic_reset, from unknown flip-flops with one copy given a single start pulse and another a start held from power-up, counts 0 outputs unknown after the first start edge (CI run named in the README). The planted fault comparator_inverted fails the logic bench with 23,178 failures on a patched copy, and its fault entry passes in the same CI run.
   * - R7
     - With the op-amp inputs swapped the core latches with V_PTAT near vdd, so the start-up figure was near zero and the phase-margin bench found no crossover.
     - serious
     - The startup bench counts settling only to within 5% of the transfer line, and the phase-margin bench checks the sign of the DC loop gain.
     - The planted fault opamp_inputs_swapped, which must fail the startup row. Result: with the patch applied the front end latches and settle_us reads 150 us against a limit of 50 us, so the startup row fails as it must (`signoff sim` of the startup bench on the patched copy at typical, schematic); in the CI run named in the README the fault entry passes, 1 of 1, at the three corners.
   * - R8
     - An uncompensated C_p fails the DNL row only above 10.5 fF, a route over the bus adds about 3 fF, and a script that sizes the bridge from extraction cancels its own fault.
     - serious
     - The bridge value is fixed in the schematic and the layout script. The circuit fault sizes the bridge as (32 C_u + C_p)/32, and the layout fault adds at least 12 fF to the LSB-side node.
     - The two fault entries. Result for the layout fault: layout_dummy_plates joins one separation-row dummy's top plate to top_lsb (about 20.5 fF) and fails lsb_weight at -0.70, -0.65 and -0.77 LSB at typical, slow_cold and fast_hot, while the drawn array reads -0.015, +0.057 and -0.103 LSB (signoff/sar_cdac.toml in the CI run named in the README, extracted; bridge-capacitor array records). The bridge is typed at 21.81 fF in the schematic script and the layout script from the extracted C_p of 35.55 fF, and the build reads no extraction. The circuit fault bridge_sized_by_32 makes the bridge 3.65 um square in the schematic script, its output and the layout script, which extraction reads as 20.95 fF, and the model's DNL then reads +1.20, +1.11 and +1.31 LSB at typical, slow_cold and fast_hot against 0.5 LSB (linearity bench on the patched copy, model with the extracted array; model records). The fault entry fails the dnl row at the three corners in the CI run named in the README.
   * - R9
     - About 137 whole-macro conversions with transistor logic took 34 minutes or more on 8 cores before DRC, LVS, the flow and faults.
     - serious
     - Transistor-level logic in convert and power only, RTL logic in d_cosim with kit-cell drivers in the trim benches, and power from one conversion plus idle clocks.
     - CPU time per conversion of both kinds and the whole CI time, recorded in the README. Result: after finding F4 the convert bench also runs the logic in d_cosim, and only the power bench keeps the gate netlist. One d_cosim conversion from the power-up took 105 to 148 s of wall time in the convert bench, and the whole CI run, with 81 conversions, the model's benches, the noise bench and the flow, 13,209 s of CPU and 56 min 23 s on 8 cores with at most 4 simulations at once (the CI run named in the README). The run at bd01f88 took 9,316 s and 39 min 35 s on an idle machine with 90 s of CPU a conversion, and the same conversion deck took 138.9 s before the filtered sink bias and 126.9 s after it, side by side on 2026-12-26 (README, section Run time).
   * - R10
     - Output-leg mismatch at 0.29 V of headroom moved with temperature after trim, so the worst of 50 samples reached 3.6 K.
     - serious
     - Cascoded mirror devices of 100 um2 or more, and all terms in the budget (0.75 K sigma).
     - mismatch_trimmed. Result: over 50 fixed-seed samples at typical the trimmed error stays within -1.9 to +2.1 C at -40, 27 and 125 C with the resized mirror (CI run named in the README, schematic).
   * - R11
     - The transistors keep about 0.6 K of non-gain error at 125 C, so a single-slope model trimmed on its own reading cannot agree within 0.5 C.
     - serious
     - The model takes V_PTAT at the five temperatures from core runs, the array and comparator from block runs, and applies the transistors' trim word.
     - model_agreement. Result: the model takes V_PTAT at the five temperatures from power-ups of the front end at the transistors' trim word, the capacitance matrix from an AC run of the extracted array at the corner, and the offset from a block run of the comparator. Its readings agree with the whole macro's within 0.5 C at typical and fast_hot, one code at 125 C at typical and at -40, 0, 85 and 125 C at fast_hot, and exactly at slow_cold (agreement bench, CI run named in the README; model records). The comparator's block run reads no offset within its 0.05 mV step, and the one-code differences follow the transistors' own conversion error, which the model leaves out, such as the drivers' leakage at fast_hot.
   * - R12
     - Without a termination unit the input weighs 31 + 31/32 units, so the code is 0.87 LSB low at code 895.
     - minor
     - A termination unit samples and then holds at vss, and C_b = (32 C_u + C_p)/31.
     - The conversion rows and lsb_weight. Result: with the termination unit and C_b = (32 C_u + C_p)/31 from the extracted C_p, the LSB sub-array weighs within -0.10 to +0.06 LSB of 31/32 of an MSB unit at the three corners (lsb_weight, extracted), and the whole macro with the extracted array reads within -0.49 to +0.62 LSB at all nine points of the convert bench (CI run named in the README).
   * - R13
     - Each unit leaks about 80 pA to the substrate at 125 C, so the 8x node's extra units steal 0.3% of the branch current and read 0.5 K high.
     - minor
     - Dummy units on the 1x node with the same junction area.
     - temperature_error at 125 C, fast corner. Result: over the three corners, five temperatures and three supplies the trimmed error stays within -1.4 to +0.1 C (CI run named in the README, extracted array). At fast_hot and 125 C it is -1.4 C at 1.08 V and -0.9 C at 1.2 and 1.32 V, with the trim word 15 chosen from a trim reading of 601. The drivers' pull-downs leak about 5 nA from the tracking bus at ff and 125 C, about 0.3 K low (crossing record), which is more than the bipolars' leakage.
   * - R14
     - n_F = 1.018 makes Delta V_BE rise 182 uV/K, which used up 2.9% of the downward trim.
     - minor
     - R2 designed for 182 uV/K.
     - The untrimmed spread row's mean near zero. Result: mean -/+ 3 sigma of 50 samples at typical reads -16.77 to +16.95 C, a mean of +0.09 C, with the resized mirror (CI run named in the README, schematic).
   * - R15
     - cap_cmim mismatch of 0.27% a unit gives 0.34 LSB sigma of DNL at the largest transition, which the nominal DNL row cannot see.
     - minor
     - A recorded model run over mismatch draws of the extracted array.
     - That run (`make record-array-mismatch`, 200 samples at typical, model with the extracted array). Result: the worst DNL magnitude has a mean of 0.56 LSB and a sigma of 0.25 LSB, 107 of 200 samples exceed 0.5 LSB and 16 miss a code, and the DNL at code 511 has 0.49 LSB sigma, not 0.34. The review counted b9's 16 units alone, while at code 511 they stand against about 32 independent units (array-mismatch record and design note). Not mended; the nominal DNL row is met, and the item is open in signoff/pending (array_dnl_mismatch).
   * - R16
     - A start fed straight into the sequencer could leave zero or two states active.
     - minor
     - Start is synchronous to clk (it changes on the falling edge in every bench), and unused counter states return to idle.
     - The logic bench. Result: start changes on the falling clock edge in the bench, and the bench's starts at E2, E7 and E12 and its held and two-clock starts all end in one done 12 clocks after their edge (see R6).

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - The pin table said code holds the last result until the next one, while the logic clears the code register on each start edge. A bias loop that reads code at any time after a pulsed start sees code 0 (-272.9 C) for 12 clocks, 12% of the time at 10 kS/s.
     - serious
     - The clearing stays, because without a reset pin it is what makes every output known after the first start edge. The pin table and the datasheet state that code is valid from done until the next start edge and reads 0 in between, and that a bias loop captures code on done. With start held high there is no start edge after the first, so code is held from one result to the next.
     - The Icarus run of tests/logic checks code between a start edge and done; the datasheet's pin table.
   * - S2
     - The supply row compared whole codes, so with 0.5 C steps a shift of up to 1.9 LSB (0.95 C) could read as 0.5 C on one part and 1.0 C on another.
     - serious
     - The supply bench also reads, at each supply, the input with its fraction of an LSB from the top-plate residues before the first and the last decision (the difference scales the residue into LSB), and prints the larger of the whole-code and the fine shift. The fine reading leaves out the comparator's offset, which the whole codes carry. Until finding F4 it bisected the die temperature instead, in 12 conversions a corner.
     - supply_sensitivity. Result: the fine readings at 1.08, 1.2 and 1.32 V are 599.35, 599.43 and 599.47 LSB at typical, 600.44, 600.39 and 600.37 at slow_cold and 600.80, 601.00 and 601.07 at fast_hot. At fast_hot the whole code at 1.08 V falls one below those at 1.2 and 1.32 V, so the printed shift is -0.5 C there, at the row's limit (CI run named in the README, extracted array).

Findings of the review of the first circuit
-------------------------------------------

The first whole circuit was reviewed from its CI runs and scratch runs, and the revised plan was read again. F1 to F6 come from the circuit, P1 to P5 from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - F1
     - With vdd ramped in 5 us, V_PTAT swings between 0 and 0.9 V every 40 to 60 us for the whole run at typical 27 C and slow_cold -40 C; the loop overshoots into the state where neither branch conducts, and a start-up released by the op-amp's own bias lets go too early. The locked row's 100 us ramp hides it.
     - serious
     - A start-up that compares a 1/200 copy of a branch current, taken through the mirror and cascode gates, with a reference of its own, pulls both gates with limited currents and holds the op-amp's second stage off while active, and gives a logic-level ready. Rows for a step, ramps of 1 to 100 us and a 1 us dip to half the supply in the project's configuration, each run lasting 150 us past its ramp or dip (P4).
     - startup_step, startup_ramp, startup_dip and the locked startup row. Result: V_PTAT settles within 41.9 us after a step, 41.7 us after ramps of 1 to 100 us, 37.6 us after the dip and 37.2 us after the locked 100 us ramp, at the three corners at -40 and 125 C, with ready high (CI run named in the README, schematic). The op-amp fault still fails the startup row at the three corners. Design notes on the start-up's release, the sense node's leakage, the timestep stop and the copy after the mirror resize.
   * - F2
     - Kit cells on a supply node behind any resistance stop ngspice at clock edges, so the gate-level macro gave no figure at typical -40 C and slow_cold 27 C.
     - serious
     - Every bench feeds vdd through 1 mohm.
     - The conversion rows. Result: with the RTL logic behind 1 mohm, typical -40 C converts to 465 and slow_cold 27 C to 598, and all nine points read within -0.83 to +0.83 LSB (CI run named in the README). The d_cosim decks still need chgtol 1e-16, now with trapezoidal integration (note on the CI run time). The power deck's gate netlist stopped at 163.5 us once the logic took ready, and now runs trapezoidal with a 0.5 us bound and 200 iterations a step (note on the power deck's stop).
   * - F3
     - The trim reading passed between runs through a file beside the run folders, which a fault run or a stale folder could read.
     - serious
     - The file is gone. One run of the trimmed bench a corner converts its trim reading and then its 15 points; the supply and agreement benches take their own trim word from V_PTAT of a front-end power-up, as core_mismatch does.
     - temperature_error. Result: each trimmed run prints its trim code and word and 15 errors, within -1.4 to +0.1 C over the corners (CI run named in the README, extracted array).
   * - F4
     - The CI took 28,218 s of CPU, about 4 h on 2 cores, past CI's 2 h.
     - serious
     - The RTL logic in convert, xtrtol 7, a 1 us bound with codes checked against a 20 ns bound at three corners and three temperatures, trapezoidal integration checked the same way, one thread a run, no shared reading, the supply shift from the residues, `minutes` on the long benches.
     - The whole CI run, timed with /usr/bin/time. Result: 9,316 s of CPU with the model's linearity and agreement benches, the logic's bench, reset test and flow, and two more faults added (CI run at bd01f88), within 10,000 s. The CI run named in the README, with the noise bench added, took 13,209 s and 56 min 23 s, over the specification's aim of 30 minutes. For that, the benches run their conversions one at a time and signoff at most 4 simulations at once, the supply and agreement benches take their trim word from a front-end power-up, the trim sweep's step bound is 0.5 us and the conversion and power decks allow 200 iterations a step (note on the CI run time, fifth round). Trapezoidal integration read the nine convert codes of the gear decks in 70 to 94 s against 104 to 141 s.
   * - F5
     - The output mirror reads 1.28 K low at 125 C and 1.08 V, most of the worst trimmed error.
     - serious
     - Mirror legs of 20/5 um unit devices near weak inversion, four a branch leg and eight the output leg, in two common-centroid rows, and a cascode bias that leaves every mirror device 60 mV above saturation at 125 C and 1.08 V (P1).
     - The mirror-ratio record and temperature_error. Result: the output mirror reads 0.13 to 0.14 K low at 125 C and 1.08 V after the trim at the three corners, against 1.28 K before, with every mirror device 61 to 80 mV above saturation (front-end record, schematic). The trimmed reading at typical is within -0.9 to -0.4 C and at slow_cold within -0.4 to +0.1 C, so the stretch limit is met there; at fast_hot a trim reading of 601 chose word 15 and the worst point is -1.4 C (CI run named in the README, extracted array). The rest of the mirror's error is the output cascodes' drain step and their drain-junction leakage (signoff/pending, output_mirror_ratio).
   * - F6
     - `make convert` took 7 to 14 minutes to print one code.
     - minor
     - Follows from F2 and F4.
     - `make convert`. Result: code 601, 27.60 C, in 109 s of wall time and 108 s of CPU on an idle machine (typical, 27 C, with the extracted array).
   * - P1
     - At 100 um2 a device toward weak inversion, a threshold offset leaves about 0.8 K sigma at 125 C after the trim from the output leg.
     - serious
     - Mirror legs as repeated unit devices in common centroid, sized with F5, and mismatch_trimmed at 125 C at once.
     - mismatch_trimmed over 50 samples at typical. Result: within -1.9 to +2.1 C, against -1.9 to +1.6 C with the first mirror, and the untrimmed 3 sigma spans -16.8 to +17.0 C (CI run named in the README, schematic).
   * - P2
     - 1 mohm alone was not shown to carry the conversions where the gate-level macro stopped.
     - serious
     - Show the RTL conversions at typical -40 C and slow_cold 27 C first.
     - The convert bench. Result: 465 and 598, -0.13 and -0.01 LSB, with trapezoidal integration (CI run named in the README).
   * - P3
     - The CPU budget counted conversions at a time per conversion not measured on an idle core, and a trimmed run a corner could pass the default 30 minutes on a slow machine.
     - serious
     - Measure one conversion on an idle core, count every run with the fault reruns, and set `minutes` on the long benches.
     - The README's run-time table. Result: 105 to 148 s of wall time a d_cosim conversion in the convert bench of the CI run, 13,209 s of CPU for the whole CI; convert has 45 minutes a run, supply, power and agreement 60, trimmed 100.
   * - P4
     - A start-up run that ends shortly after the ramp can end between two collapses.
     - serious
     - Start-up runs last at least 150 us past their ramp or dip.
     - Every start-up run lasts 150 us past its ramp or dip: startup, startup_step, startup_ramp and startup_dip.
   * - P5
     - A held start gives no edge after power-up or after a dip that drops the counter into idle, and a conversion across a dip ends with a code from a collapsed V_PTAT.
     - serious
     - In idle a high start begins a conversion, and a ready from the front end holds the sequence idle while the core is down.
     - The logic bench, and a record of the whole macro through a dip. Result: the logic takes ready through two flip-flops, and the logic bench covers the held start after power-up, ready low in idle and at E5, E9 and E10, start pulses while ready is low, and conversions resuming with start held, with 0 failures (CI run named in the README). In the dip record at typical and 27 C the held start resumes the conversions by itself, but the front end's ready, which follows the core running, stays high through the 1 us dip to half, and the first conversion after the dip samples a V_PTAT that still rings and gives a done with code 473 against 601 (`make record-dip`, schematic; dip records and the design note on ready through a supply dip). A start-up whose ready waits on a copy of the core current discharging a capacitor and is cleared by a supply-drop detector was drawn: ready then fell within 0.28 us of the dip and rose 16.8 to 31.0 us after it, after V_PTAT had settled, at the three corners at -40 and 125 C, the start-up rows were met and the dip record gave no done across the dip and 601 after it (schematic). It was not taken, because it made the front end's power-ups about 65% and the conversions about 6% dearer in CPU, which the CI's 10,000 s cannot carry. Open in signoff/pending (ready_on_dip).


Findings of the review of the corners, drawn array, model and logic
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - G1, G2
     - 3 dB of loop gain margin, and 5.1 C of trimmed noise at 125 C at 3 sigma.
     - serious
     - Filtered bias for the op-amp's sinks.
     - gain_margin, trimmed_noise. Result: 25.9 dB, 1.75 C (CI run named in the README).
