# Ready stays high through a supply dip

The front end alone through the startup_dip deck's stimulus, a 1 us dip of the supply to half after the 100 us power-up (scratch runs with `meas` lines on v(ready), schematic), kept ready at the supply level the whole time at typical 27 C, typical -40 C and slow_cold 125 C. Its lowest value was 0.59999, 0.6 and 0.54 V, which is the dipped supply, and it was back at the full supply when the dip ended, while V_PTAT took about 20 us to settle. The whole macro in the dip record (`make record-dip`, typical, 27 C, schematic) showed the same: ready did not fall, and the first conversion that sampled V_PTAT after the dip gave a done with code 473 against 601.

Cause: ready reported that the start-up saw the core running, not that V_PTAT had settled. Probing the start-up in the same scratch runs showed that its sense node follows the supply down and back, and that the core keeps a branch current above the start-up's reference even at half the supply, so kick never rose. For the same reason ready rose at 45 us of the 100 us ramp at typical 27 C, with the supply at 0.54 V and V_PTAT still 60% high.

Fix: ready is now the start-up's release delayed by a copy of the core current discharging a capacitor, and a supply-drop detector resets that delay whenever the supply falls a threshold below its held level. With the 1 us dip, ready falls 0.03 to 0.28 us after the dip starts and rises 16.8 to 31.0 us after it ends, at least 4.2 us after V_PTAT has settled, at typical, slow_cold and fast_hot at -40 and 125 C (scratch runs of the front end on the schematic with the stimulus and measures of the ready_dip record deck). The start-up's own sense and V_PTAT's operating point are unchanged, and the start-up rows are met at every corner (worst 32.5 us, slow_cold -40 C after a step). In the dip record (`make record-dip`, typical 27 C, schematic) ready fell 70 ns into the dip and rose 25.0 us after it, the conversion across the dip gave no done, and the next two conversions read 601, as before the dip.

A slow sag of the supply is not detected, because held follows it, and the start-up releases during a slow power-up with the supply at 0.5 to 0.7 V. From a step and a 1 us ramp at every corner, and from a 5 us ramp at typical and fast_hot, ready rises 19.9 to 45.1 us after the ramp ends and after V_PTAT has settled, at -40 and 125 C (scratch runs of the startup_ramp deck with a measure on ready, schematic). The 5 us ramp at slow_cold was run only with the delay capacitor 12.5 um square instead of 12 um, and ready then rose 46.5 us after the ramp. After a 20 us ramp at 125 C, and during the specification's 100 us ramp at every corner, ready rises before V_PTAT has settled, so the first start edge must still wait 50 us after the ramp ends.
