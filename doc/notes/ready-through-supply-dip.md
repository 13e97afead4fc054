# Ready stays high through a supply dip

The front end alone through the startup_dip deck's stimulus, a 1 us dip of the supply to half after the 100 us power-up (scratch runs with `meas` lines on v(ready), schematic), kept ready at the supply level the whole time at typical 27 C, typical -40 C and slow_cold 125 C. Its lowest value was 0.59999, 0.6 and 0.54 V, which is the dipped supply, and it was back at the full supply when the dip ended, while V_PTAT took about 20 us to settle. The whole macro in the dip record (`make record-dip`, typical, 27 C, schematic) showed the same: ready did not fall, and the first conversion that sampled V_PTAT after the dip gave a done with code 473 against 601.

Cause: ready reports that the start-up sees the core running, not that V_PTAT has settled, and the start-up did not report the core down during or after the 1 us dip, so ready stayed high while V_PTAT rang between 0.10 and 1.12 V. The start-up's internal nodes were not probed. The logic can only hold the sequence on a ready that falls. In the dip record the conversion across the dip ended without done, but only because the d_cosim bridges' fixed 0.6 V threshold equals the dipped supply.

Fix: not made. The logic side (synchroniser, idle hold, held start) is built and passes the logic bench. Ready itself must fall on a dip and stay low until V_PTAT has settled, for example through a supply-drop detector in the start-up that clears ready when vdd falls below the core's headroom and lets it rise only after a delay of the order of the 50 us allowed for settling. Until then a result in the first two conversions after a dip can be wrong, and the datasheet must say so.
