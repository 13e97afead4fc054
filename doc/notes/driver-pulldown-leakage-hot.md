# Tracking bus reads low at ff and 125 C

The crossing run `signoff sim benches/records/crossings.toml sar_block --corner fast_hot_low` (ff, 125 C, 1.08 V, drawn array extracted) read the bottom-plate bus 0.44 to 0.60 LSB below its source at E2 in all three conversions, against 0.05 LSB in the design plan's settling budget. The error does not depend on the previous DAC state, so it is not settling.

Scratch runs of the tracking bus alone in that run folder, with the input at 0.70 V behind 110 kohm, gave these bus levels against the source:

| Drivers' pull-down | Bus against source |
|---|---|
| two 0.3/0.13 um in series (as drawn) | -0.53 mV |
| two 0.3/0.5 um | -7.1 mV |
| two 0.15/0.13 um | -0.70 mV |
| three 0.3/0.13 um | -0.29 mV |
| three 0.15/0.13 um | -0.41 mV |
| none | +0.06 mV |

So the eleven drivers' stacked NMOS pull-downs leak about 5 nA from the bus while it tracks. In the macro that current leaves the output leg ahead of R2, so V_PTAT reads about 0.3 K low at 125 C in the fast corners. Neither a longer, a narrower nor a third stacked device brings it under the budget, and it is not mended. It stands in signoff/pending as crossing_bus_leakage_fast_hot, and the fast_hot figures of temperature_error include it.
