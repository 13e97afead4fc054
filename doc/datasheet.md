# khutor-thermo datasheet

khutor-thermo is a temperature sensor hard macro for IHP SG13G2. It converts die temperature into a 10-bit code, one conversion every 12 clocks of a 1 MHz clock, and after a one-point trim at 27 C its simulated reading, without noise, lies within 2 C of the die temperature from -40 to 125 C. With the noise of the reading and of the trim reading at 3 sigma, a single reading at 125 C lies within -3.1 to +1.4 C, so the 2 C accuracy is missed with noise at 125 C. After the trim the code follows one fixed line through absolute zero, so one table serves every part. It runs from a 1.08 to 1.32 V supply with sg13_lv devices only and converts against a 0.9 V reference.

## Block diagram

```
             trim[4:0]
                 |
   +-------------v--------------+        +--------------------------------+
   | ptat_frontend              | V_PTAT | sar_adc                        |
   |  ptat_core (npn13G2 16:128,|------->|  sampler --> sar_cdac (bridge) |
   |   cascoded mirror legs)    |        |  cdac_driver x 11              |
   |  ptat_opamp (Miller)       |        |  sar_comparator (StrongARM)    |<-- vref
   |  ptat_startup              |        +---^-----------------------+----+
   |  ptat_trim (rppd string)   |            | track, cmp_clk, dac   | cmp
   +-------------+--------------+        +---+-----------------------v----+
                 | ready        clk ---->| sar_logic (SystemVerilog,       |---> code[9:0]
                 +--------------------->|  sg13g2 cells)                  |---> done
                               start --->|                                 |
                                         +--------------------------------+
```

A self-biased PTAT core forces equal currents into a diode-connected branch of 16 npn13G2 units and a branch of 128 units behind R1, so the branch current is proportional to absolute temperature. A two-stage Miller op-amp holds the two branch tops equal, and a start-up circuit wakes the core and reports it running on an internal ready line. R1 carries an rsil section of about 5% of its value, which cancels the rise of the npn13G2 ideality with temperature. A cascoded mirror leg carries twice the branch current into the rppd string R2, whose five binary segments set the gain, and the voltage across it is V_PTAT.

V_PTAT is sampled onto a cap_cmim array of two 5-bit sub-arrays joined by a bridge capacitor. The bridge is sized as C_b = (32 C_u + C_p) / 31 from the extracted parasitic C_p of the LSB-side top plate, so no sawtooth repeats every 32 codes. A StrongARM comparator compares the MSB-side top plate with a matched reference capacitor reset to vref with it, so kickback and switch charge are common mode. The conversion logic is synthesised onto the kit's standard cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | analog input | 0.9 V reference, the DAC's high level and the comparator's reset level |
| clk | input | 1 MHz conversion clock |
| start | input | synchronous to clk and changed on its falling edge; a rising edge starts a conversion from any state, a high start starts one whenever the sequence is idle, and a start still high at E12 starts the next one |
| trim[4:0] | input | static trim word, 16 is mid-range, a higher word gives a higher gain |
| code[9:0] | output | result, valid from the done pulse until the next start edge and 0 from that edge until the next done |
| done | output | one-clock pulse with each new result, 12 clocks after the start edge |

The macro has no reset pin. The sequence counter, the SAR register and the code register power up in any state. The first start edge clears them once the front end has been running for two clocks, and from then on no output is unknown (logic_reset row).

## Transfer function

    code = floor(2 LSB/K x T_K)
    T_C  = (code + 0.5) / 2 - 273.15

The LSB is 0.5 K, or 0.879 mV of V_PTAT against the 0.9 V reference. On this line, not from a run, the code runs from 466 to 796 and V_PTAT from 0.410 to 0.700 V between -40 and 125 C. python/khutor_trim holds the line as product code (`python3 -m khutor_trim celsius CODE`).

## Timing

| Edge | Event |
|---|---|
| E0 | rising clk edge that sees start high after a low, or start high while the sequence is idle; the sequence restarts and code reads 0 |
| E0 to E2 | the array tracks V_PTAT, as it does whenever the macro is idle |
| E2 | top-plate and reference switches open, then the input switch |
| E2 to E12 | bits 9 to 0, each decided on the falling clk edge and stored on the next rising edge |
| E12 | code takes the result and done is high for one clock |

A start still high at E12 starts the next conversion on that edge, so a held start gives one result every 12 clocks and code holds each result until the next. With a pulsed start code reads 0 from each start edge until its done, so a bias loop must capture code on done. Sampled at any other time, code can read 0 (-272.9 C on the line) for up to 12 clocks after a start edge, 12% of the time at 10 kS/s.

## Start-up, ready and supply dips

The front end starts without help from a supply step or any ramp from 1 to 100 us and recovers from a 1 us dip of the supply to half its value. V_PTAT settles within 0.5 LSB of its final value within 50 us of the end of the ramp or dip at every corner and at -40 and 125 C (start-up rows below).

The start-up drives an internal ready line, high while it sees the core running. The logic takes ready through two flip-flops. While the synchronised ready is low the sequence is held idle with the array tracking and done low, and a conversion under way ends without done. With start held high, conversions resume by themselves two to three clocks after ready returns. Ready reports the core running, not V_PTAT settled, and it stays high through a 1 us dip of the supply to half. After such a dip V_PTAT takes up to 37.6 us to settle (startup_dip row), so a result within about 40 us of a supply dip can be wrong (dip records: at typical and 27 C the first conversion after a dip read 473 against 601, schematic). A system that sees supply dips must discard the results that follow one.

The logic powers up in any state. With the clock running and start low the counter reaches idle within 12 clocks, and the array then tracks V_PTAT. Give at least 12 clocks before the first start edge, and the first start edge at least 50 us after the supply ramp ends, or the first conversion can start from another DAC state and read low (finding R1 of the design review). The whole-macro benches ramp vdd and vref from zero over 100 us, start the clock at 150 us and give the first start edge at 151.5 us.

## Production trim

The trim is taken once, at 27 C and 1.2 V:

1. Set trim[4:0] to 16 and convert once at a known die temperature near 27 C.
2. Run `python3 -m khutor_trim trim CODE CELSIUS`, which prints the trim word.
3. Store the word in the part's fuses or configuration and drive trim[4:0] with it.

The trim spans +/-5% of gain in 31 steps of 0.32%, and only the gain moves. A reading whose gain error lies outside the range is refused with an error.

## Electrical characteristics

The figures are from the .ci/run of 2026-12-26 named in the README (commit e54d858), except where a record is named. The typical corner is tt, 1.2 V and 27 C, slow_cold is ss, 1.08 V and -40 C with the resistors, capacitors and bipolars at their worst case, and fast_hot is ff, 1.32 V and 125 C at their best case. A row that converts simulates the whole macro on transistors with the extracted bridge-capacitor array, the other blocks from their schematics with estimated wire loads, and the logic from its RTL in d_cosim behind kit cells.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Reading error after the trim | -40, 0, 40, 85 and 125 C at 1.08, 1.2 and 1.32 V, three corners | -1.4 | -0.9 to -0.4 | +0.1 | C | trimmed bench, transistors |
| Reading error after the trim, with noise at 3 sigma | 125 C at 1.08, 1.2 and 1.32 V, three corners | -3.1 | -2.6 to +1.3 | +1.4 | C | trimmed bench, transistors, with the trimmed noise of the noise bench (estimate from .noise) added on either side |
| Conversion error, code + 0.5 against 1024 V_PTAT / V_REF | -40, 27 and 125 C, trim word 16, three corners | -0.83 | -0.51 to +0.25 | +0.83 | LSB | convert bench, transistors |
| Reading noise, rms | trim reading at 27 C and 1.2 V, three corners | 0.658 | 0.658 | 0.667 | LSB | noise bench, schematic with the extracted array, estimate from .noise, 1 Hz to 1 GHz |
| Reading noise, rms | 125 C, three corners | 0.760 | 0.765 | 0.776 | LSB | noise bench, as above |
| Noise of a trimmed reading, 3 sigma | 125 C, three corners | 1.74 | 1.74 | 1.75 | C | noise bench, as above; the trim reading's noise scaled by 398/300, with the reading's own |
| Reading shift over the supply | 1.08 to 1.32 V at 27 C, three corners | -0.5 | -0.04 | +0.03 | C | supply bench, transistors; the whole codes, with the fine readings within 0.27 LSB |
| V_PTAT after the trim | 125 C, 1.08 V | 0.699 | 0.699 | 0.701 | V | headroom bench, schematic |
| Smallest rise of V_PTAT between trim words | -40 and 125 C | 0.286 | | 0.303 | % | trim_sweep bench, schematic |
| Phase margin of the core loop | -40 and 125 C, three corners | 66.3 | | 70.9 | deg | opamp_loop bench, schematic |
| Gain margin of the core loop | -40 and 125 C, three corners, every crossing of -180 degrees up to 1 GHz | 25.9 | | 31.0 | dB | opamp_loop bench, schematic |
| Closed-loop peak of the core loop | -40 and 125 C, three corners, against the low-frequency gain | | | 1.026 | | opamp_loop bench, schematic |
| Start-up after the 100 us supply ramp | -40, 27 and 125 C, three corners | 20.4 | | 37.2 | us | startup bench, schematic |
| Start-up after a 10 ns supply step | -40 and 125 C, three corners | 23.0 | | 41.9 | us | startup_ramp bench, schematic |
| Start-up after supply ramps of 1 to 100 us | -40 and 125 C, three corners | 20.3 | | 41.7 | us | startup_ramp bench, schematic |
| Recovery after a 1 us dip of the supply to half | -40 and 125 C, three corners | 18.4 | | 37.6 | us | startup_dip bench, schematic |
| Power, all supply and reference pins | typical, 10 kS/s, clock running | | 18.3 | 25 (limit) | uW | power bench, transistors, logic as its gate netlist |
| DNL | three corners | | 0.18 | 0.24 | LSB | linearity bench, model with the extracted array |
| INL | three corners | | 0.13 | 0.15 | LSB | linearity bench, model with the extracted array |
| Model against transistors | trimmed readings at -40, 0, 40, 85 and 125 C, 1.2 V, three corners | 0 | 0.5 | 0.5 | C | agreement bench, model and transistors |
| Reading error after the trim, 50 mismatch samples | typical, -40, 27 and 125 C, 1.2 V | -1.9 | | +2.1 | C | core_mismatch bench, front-end operating points, schematic |
| Reading error before the trim, 50 mismatch samples | typical, 27 C, mean -/+ 3 sigma | -16.8 | +0.1 | +17.0 | C | core_mismatch bench, schematic |
| Comparator offset, 50 mismatch samples | typical | -1.7 | 0.94 (sigma) | +2.0 | mV | comparator records, schematic |
| Worst DNL, 200 cap_cmim mismatch samples | typical | | 0.56 (mean), 0.25 (sigma) | 1.15 | LSB | array-mismatch record, model with the extracted array; 107 of 200 above 0.5 LSB |
| Conversion time | start edge to done | | 12 | | clocks | logic bench, RTL |
| Setup and hold slack of the routed logic | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, 5% derate, 1 MHz | 99.07 setup, 0.124 hold | | | ns | flow bench, routed layout |

The typical column gives the typical corner's figure, or its range over temperature and supply where one is listed. The trimmed reading at fast_hot is 0.4 to 1.4 C low at every point because the trim reading at 27 C was 601 and chose word 15. The stretch limit of 1 C is met at typical and slow_cold and missed at fast_hot (-1.4 C at 125 C and 1.08 V). The untrimmed spread, the comparator offset and the DNL under mismatch are figures of single runs with fixed seeds, not guaranteed limits. The reading noise is an estimate from .noise, since ngspice's devices are silent in a transient. The noise bench takes the front end's operating point from a power-up and runs .noise of the input that the converter holds at E2 (the bus against the MSB-side top plate, plus the reference node), with the tracking converter as load, from 1 Hz to 1 GHz. Each reading carries 0.76 to 0.78 LSB rms (0.38 to 0.39 K) at 125 C. The trim reading's noise becomes a gain error that grows with absolute temperature, so 3 sigma of a trimmed reading's noise at 125 C is 1.74 to 1.75 C. The comparator's noise is not counted.

## Area

| Block | Size | Source |
|---|---|---|
| sar_cdac, drawn | 68.11 um x 95.60 um, 6,511 um2 | bounding box of layout/sar_cdac.py (array_area row) |
| sar_logic, placed and routed | 120.2 um x 120.2 um die, 3,017 um2 of cells (43% utilization) | routed layout of the flow bench in the CI run named in the README (OpenROAD, ihp-sg13g2 platform) |
| ptat_frontend, sampler, drivers, comparator | not drawn | schematics only |

## Plots

The plots are made by scripts/plots.py and `make plots` (the first five) and by flow/layout_png.py (the routed logic) from the run folders of the CI run named in the README.

![Trimmed reading error against die temperature at the three corners and three supplies, transistors with the extracted array](plots/trimmed_error.png)

![Reading error of 50 fixed-seed mismatch samples at typical, before the trim at 27 C and after it at -40, 27 and 125 C, front-end operating points](plots/mismatch.png)

![DNL and INL of the model with the extracted array at typical](plots/linearity.png)

![Supply, ready and V_PTAT along the 100 us ramp at slow_cold, -40 C, schematic](plots/startup.png)

![The drawn bridge-capacitor array: MIM, Metal5 and TopMetal1](plots/array_layout.png)

![The routed conversion logic, Metal1 to TopMetal1](plots/sar_logic_layout.png)
