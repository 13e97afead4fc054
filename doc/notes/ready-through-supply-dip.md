# Ready stays high through a supply dip

The front end alone through the startup_dip deck's stimulus, a 1 us dip of the supply to half after the 100 us power-up (scratch runs with `meas` lines on v(ready), schematic), kept ready at the supply level the whole time at typical 27 C, typical -40 C and slow_cold 125 C. Its lowest value was 0.59999, 0.6 and 0.54 V, which is the dipped supply, and it was back at the full supply when the dip ended, while V_PTAT took about 20 us to settle. The whole macro in the dip record (`make record-dip`, typical, 27 C, schematic) showed the same: ready did not fall, and the first conversion that sampled V_PTAT after the dip gave a done with code 473 against 601.

Cause: ready reported that the start-up saw the core running, not that V_PTAT had settled. Probing the start-up in the same scratch runs showed that its sense node follows the supply down and back, and that the core keeps a branch current above the start-up's reference even at half the supply, so kick never rose. For the same reason ready rose at 45 us of the 100 us ramp at typical 27 C, with the supply at 0.54 V and V_PTAT still 60% high.

Fix: ready is now the start-up's own release delayed by a copy of the core current discharging a capacitor, and a supply-drop detector resets that delay whenever the supply falls a threshold below its held level. With the 1 us dip, ready falls 0.05 to 0.34 us after the dip starts and rises 16.5 to 40.2 us after it ends, 6.5 us or more after V_PTAT has settled, at typical, slow_cold and fast_hot at -40 and 125 C (scratch runs of the front end on the schematic with the stimulus and measures of the ready_dip record deck). The start-up rows are unchanged. The whole macro in the dip record was not rerun.
