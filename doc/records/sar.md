# SAR converter records

The converter samples V_PTAT onto the bottom plates of a bridge-capacitor array while its top plates and the matched reference capacitor sit at vref. At E2 the top plates open, then the input switch, and the bottom plates are driven to vref or vss bit by bit while the StrongARM comparator compares the MSB-side top plate with the reference capacitor. The record below answers finding R1 of the design review, the settling of the array after a conversion that ended at the other end of the input range. The comparator's own records are in "Comparator records".

## Back-to-back conversions

The record is made by `signoff sim benches/records/sar.toml sar_block --corner typical`, on the schematic, at 27 C and 1.2 V. The bench drives sar_adc under the RTL logic in d_cosim, with the input fed through 110 kohm (R2 at mid trim) and the wire loads of the macro. Start is held high, so the three conversions chain at E0 = 2, 14 and 26 us. The input moves while the previous conversion holds its result, so each conversion tracks from the DAC state of a result at the other end of the range.

| Conversion | Input (V) | Code | Error (LSB) | Input not settled at E2 (LSB) |
|---|---|---|---|---|
| 1 | 0.700 | 796 | +0.056 | -0.010 |
| 2 | 0.410 | 466 | +0.011 | -0.003 |
| 3 | 0.528 | 600 | -0.247 | -0.014 |

The error is code + 0.5 against 1024 V_in / V_REF. The settling column is the difference between the bottom-plate bus and the source at E2, in LSB. The converter current excludes the logic, which the bench feeds ahead of the converter's ammeter.

| Quantity | Value |
|---|---|
| Converter supply current while tracking | 563 nA |
| Converter supply current in a bit, latch in reset | 564 nA |
| Converter supply current in a bit, latch resolved | 228 nA |
| Reset-switch leakage with the top plates 50 mV above vdd | 5.3 pA (0.009 LSB/us) |
| Energy per conversion from vdd | 17.9 pJ |
| Energy per conversion from vref | 1.1 pJ |
| Converter power at 10 kS/s | 0.78 uW |

The supply current is dominated by the comparator's tail, which stays on. The deck tightens the charge tolerance (chgtol = 1e-16) because it stopped with "timestep too small" behind the 1 ohm supply without it. Only the typical corner was run.
