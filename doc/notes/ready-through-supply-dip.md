# Ready stays high through a supply dip

The front end alone through the startup_dip deck's stimulus, a 1 us dip of the supply to half after the 100 us power-up (scratch runs with `meas` lines on v(ready), schematic), kept ready at the supply level the whole time at typical 27 C, typical -40 C and slow_cold 125 C. Its lowest value was 0.59999, 0.6 and 0.54 V, which is the dipped supply, and it was back at the full supply when the dip ended, while V_PTAT took about 20 us to settle. The whole macro in the dip record (`make record-dip`, typical, 27 C, schematic) showed the same: ready did not fall, and the first conversion that sampled V_PTAT after the dip gave a done with code 473 against 601.

Cause: ready reports that the start-up sees the core running, not that V_PTAT has settled, and the start-up did not report the core down during or after the 1 us dip, so ready stayed high while V_PTAT rang between 0.10 and 1.12 V. The start-up's internal nodes were not probed. The logic can only hold the sequence on a ready that falls. In the dip record the conversion across the dip ended without done, but only because the d_cosim bridges' fixed 0.6 V threshold equals the dipped supply.

Fix: not made. The logic side (synchroniser, idle hold, held start) is built and passes the logic bench. Ready itself must fall on a dip and stay low until V_PTAT has settled, for example through a supply-drop detector in the start-up that clears ready when vdd falls below the core's headroom and lets it rise only after a delay of the order of the 50 us allowed for settling. Until then a result in the first two conversions after a dip can be wrong, and the datasheet says so.

Such a start-up was drawn and run: a 0.2 pF capacitor held at the supply and a PMOS that compares the supply with it detect a fast drop, and a 1/400 copy of a core mirror leg discharges a 0.21 pF capacitor hung on vdd, whose level sets ready about 25 us after the core runs. Through the dip ready fell within 0.28 us and rose 16.8 to 31.0 us after it, after V_PTAT had settled, at the three corners at -40 and 125 C, the start-up rows stayed met, and the dip record gave no done across the dip and 601 after it (schematic). It was not taken. In a .ci/run with it the front end's power-ups of core_mismatch took 866 s of CPU against 520 s, a conversion needed about 6% more iterations, and with xtrtol 10 in the conversion decks 7 of about 40 power-ups stopped with "timestep too small" in the first 1x unit, so the CI could not stay within its 10,000 s. A slow sag of the supply was not detected either, because the held capacitor follows it.
