# Start-up never released with the 20/5 um mirror units

With the resized mirror and the new start-up together, `signoff sim signoff/khutor_thermo.toml startup startup_ramp startup_dip --corner typical,slow_cold,fast_hot` (schematic) printed the run's length, 150 us, at most points. V_PTAT ended at 0.524 V against 0.410 V on the line at typical and -40 C, and at 0.759 V against 0.700 V at fast_hot and 125 C, with ready low.

The start-up's branch copy was sized as 1/200 of a mirror leg of the first cut, whose leg was one 10/10 um device (W/L 1). A leg is now four 20/5 um units (W/L 16), so near weak inversion the copy carried 1/3200 of a branch current, under 1 nA against a reference of 6 to 21 nA. The start-up therefore never released, held the op-amp's second stage off and kept the core above its operating point.

Fix: the copy is four 2/6.25 um devices in series (W/L 0.08, again 1/200 of a leg) with a 2/2.5 um cascode. The same runs then settle within 20.8 us after the 100 us ramp, 36.5 us after a step, 36.1 us after a 1 us ramp and 20.4 us after the dip, the worst at slow_cold and -40 C.
