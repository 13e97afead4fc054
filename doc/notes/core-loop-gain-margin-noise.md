# Core loop with 3 dB of gain margin and 2 LSB of reading noise

The loop bench, extended to read the whole loop gain up to 1 GHz, gave 67.8 to 74.6 degrees of phase margin on the op-amp as it stood, but only 2.2 to 3.7 dB of gain margin and a closed-loop peak of 2.0 to 3.5 at the three corners at -40 and 125 C (schematic). The first bench had stopped at the first unity crossing. The new noise bench, .noise of the input that the converter samples with the tracking converter as load, put 3 sigma of the trimmed reading's noise at 125 C at 5.10 C against 2.0 C at fast_hot, with 2.01 LSB rms in the trim reading and 2.12 LSB in the reading at 125 C. At typical and slow_cold its operating point at 27 C did not converge from the power-up's nodesets. Most of that noise lay in the loop's peak near 450 kHz.

## Cause

The op-amp's second-stage sinks M7A to M7D mirrored the bias diode MN0, which the core's bias leg feeds from the mirror gate vg. A rise of vg cut the bias current and so the sinks' current, which let vg rise further. This local positive loop took about 25 uS from M6's 42 uS at vg (typical, 125 C), so the second stage's pole fell towards 300 kHz. Above the zero of RZ and CC (88 kHz) the first stage drove vg through RZ, and the loop gain came back to 0.7 where the phase passed -180 degrees. With the sinks' gates held by a 1 Mohm and 1 uF filter in a scratch run, the same loop had 17 dB of gain margin and no peak. The compensation values alone could not remove it: a shorter RZ lost phase margin, since the second pole stayed low.

## Attempts

1. Sinks' bias through 2 Mohm of rhigh with 3 pF to vss, RZ 60 um. Gain margin 27 to 31 dB, and 1.79 C of trimmed noise at typical. After the 100 us ramp at slow_cold and -40 C, V_PTAT took 65 us to settle: the filtered bias lagged the bias leg by about 10 us, and the Miller loop tracked the drifting sink current with an input error of several mV.
2. 330 kohm with 10 pF (3 us). After a supply step at slow_cold and -40 C the core collapsed once the start-up let go, because the capacitor charged from the bias leg and the sinks stayed off for about 15 us: 70.9 us.
3. Shorter filters (100 to 150 kohm with 10 pF) kept the step under 50 us but left 53 to 60 degrees of phase margin at typical and 125 C. A quarter of the sinks on the unfiltered bias gave 45.7 us after the step but 16 dB of gain margin and more noise (0.78 mV against 0.70 mV in the scratch run).

## Fix

The sinks take their bias through RS (rppd, 200 kohm) with CS (7 pF) to vss and CD (3 pF) to vdd. The filter ends the local loop above 80 kHz, and CD lifts nsink with a supply step, so the sinks conduct as soon as the core starts. RZ is 31 kohm (0.5 um by 60 um), whose zero near 340 kHz no longer lets the first stage drive vg over a wide band. The bias diode, tail, sinks and cascode-bias sink are 1 um by 16 um (tail 0.5 um) in place of 2 um by 8 um, in stronger inversion, so the sinks turn less of the filter's kT/C and the bias leg's noise into current at vg. The ratios are unchanged.

The front end now settles up to 42 us after the end of the ramp, against 21 us before. The first whole CI run with the fix failed the agreement bench at slow_cold, where a front-end power-up at -40 C and 1.2 V still moved 0.14 mV between 140 and 160 us, more than the 88 uV that the operating-point benches allow. Their power-ups now run to 180 us and take the drift between 160 and 180 us.

The noise bench's operating point converged at once from a power-up's nodesets at reltol 1e-3, where at the project's 1e-4 ngspice fell back to minutes of transient operating point at typical and 27 C. ngspice's notes on stderr had broken a printed value in two, so a deck's stderr now goes to a file of its own, which is still checked for errors.

## Result

In the CI run named in the README, on the schematic, at the three corners at -40 and 125 C: phase margin 66.3 to 70.9 degrees, gain margin 25.9 to 31.0 dB, closed-loop peak at most 1.026 (opamp_loop). At the four crossing corners the margins are at least 64.3 degrees and 26.4 dB. Trimmed noise at 125 C is 1.74 to 1.75 C at 3 sigma (noise bench, an estimate from .noise), with 0.66 to 0.67 LSB rms in the trim reading and 0.76 to 0.78 LSB in the reading at 125 C. Start-up takes at most 41.9 us after a step or ramp and 37.6 us after a dip. The design plan's 0.3 LSB budget is not reached. In a scratch .noise run at typical and 125 C with a lumped 1.3 pF load, 0.28 mV of the 0.68 mV lies below 30 kHz, within the loop's bandwidth, and 0.54 mV between 30 kHz and 1 MHz, where noise at vg reaches V_PTAT through the output leg with a gain near 11.
