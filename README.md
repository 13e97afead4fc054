# khutor-thermo

khutor-thermo is a temperature sensor hard macro for IHP SG13G2. It reports die temperature as a 10-bit code, one conversion every 12 clocks of a 1 MHz clock, and is specified within 2 C from -40 to 125 C after one trim at 27 C. It runs from a 1.08 to 1.32 V supply with sg13_lv devices only and converts against a 0.9 V bench reference.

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
   +----------------------------+        +---+-----------------------v----+
                                 clk --->| sar_logic (SystemVerilog,       |---> code[9:0]
                               start --->|  sg13g2 cells)                  |---> done
                                         +--------------------------------+
```

The PTAT core forces equal currents into a diode-connected 1x branch of 16 npn13G2 units and an 8x branch of 128 units behind R1. R1 carries an rsil section of about 5% of its value, which cancels the rise of the npn13G2 ideality with temperature. A cascoded leg mirrors twice the branch current into the rppd string R2, whose five binary trim segments set the gain. V_PTAT is sampled onto a cap_cmim array of two 5-bit sub-arrays joined by a bridge capacitor, and a StrongARM comparator compares the MSB-side top plate with a matched reference capacitor reset to vref with it.

The bridge capacitor is sized as C_b = (32 C_u + C_p) / 31, where 32 C_u is the LSB sub-array with its termination unit and C_p is the parasitic of the LSB-side top plate. This keeps the sawtooth that repeats every 32 codes out of the transfer curve. C_p is the extracted parasitic of the drawn array's LSB-side top plate, 35.55 fF, from signoff's extraction of layout/sar_cdac.py (bridge-capacitor array records), which gives C_b = 21.81 fF. The value is typed in the schematic script (xschem/sar_cdac.tcl, which writes xschem/sar_cdac.sch) and in the layout script, and the build never reads an extraction.

The pins, the transfer line, the timing and the trim are given in the datasheet (doc/datasheet.md). The findings of the design review and the runs that cover them are in doc/design_review.rst, and design failures met on the way are in doc/notes/.

## Results

The table is signoff's spec/table.md from the .ci/run of 2026-12-25 at the commit that sets chgtol 1e-16 in the d_cosim conversion decks, on a clean clone with ../shared beside it and an empty HOME (`signoff run signoff/khutor_thermo.toml`, lock PASS 2 of 2, faults PASS 1 of 1). Every figure comes from the schematic: no block is drawn or extracted yet, and no figure comes from the model, which is not built. The whole-macro conversions run the logic from its RTL in d_cosim with kit cells on every pin; the power row runs the logic's gate netlist on the kit's cells. The verdict of that run is SIGNOFF OPEN: every row with a bench is met, and the rows whose model, logic bench, flow or layout is not built stand in signoff/pending with their reasons. The stretch limit of the trimmed reading (1 C) is missed at slow_cold and fast_hot at 125 C and 1.08 V, where the output mirror loses headroom (signoff/pending, output_mirror_ratio).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro in ngspice, every analog block on transistors and the logic acting: code + 0.5 against 1024 V_PTAT / V_REF, done 12 clocks after start | at least -2, at most 2 | 0.40653 | LSB | typical temp=27 | -0.21092 | 0.40653 | met on the schematic |
| the same conversion at every corner | at least -2, at most 2 | -0.49372 | LSB | fast_hot temp=-40 | -0.49372 | 0.40653 | met on the schematic |
| reading after a one-point trim at 27 C and 1.2 V; transistors, with the extracted array | at least -2, at most 2 | -1.9 | C | fast_hot | -1.9 | 0.1 | met on the schematic |
| the same reading held to the stretch limit | at least -1, at most 1 | -1.9 | C | fast_hot | -1.9 | 0.1 | missed on the schematic (stretch) |
| core operating points at -40, 27 and 125 C with fixed-seed mismatch, trimmed at 27 C; every sample | at least -3.5, at most 3.5 | -1.9 | C | typical sample 18 | -1.9 | 1.6 | met on the schematic |
| untrimmed reading error at 27 C, reported as mean -/+ 3 sigma | no limit | -12.179 | C | typical, 3sigma of 50 samples | -12.179 | 13.679 | measured on the schematic (stretch) |
| reading shift over 1.08 to 1.32 V at 27 C; transistors | at least -0.5, at most 0.5 | -0.5 | C | fast_hot temp=27 | -0.5 | -0.019 | met on the schematic |
| trimmed V_PTAT at 125 C, so the output mirror keeps its headroom at 1.08 V | at most 0.85 | 0.69806 | V | typical temp=125 vdd=1.08 | 0.69709 | 0.69806 | met on the schematic |
| smallest rise of V_PTAT from one trim code to the next, over all 31 steps | at least 0 | 0.27161 | % | slow_cold temp=125 | 0.27161 | 0.30216 | met on the schematic |
| core loop through the Miller op-amp; schematic | at least 55 | 65.223 | deg | fast_hot temp=-40 | 65.223 | 70.897 | met on the schematic |
| from the end of a 100 us supply ramp until V_PTAT stays within 0.5 LSB of its final value, which lies within 5% of the transfer line | at most 50 | 22.351 | us | slow_cold temp=125 | 0.62 | 22.351 | met on the schematic |
| all supply and reference pins at 10 kS/s, clock running; transistors | at most 25 | 15.862 | uW | typical | 15.862 | 15.862 | met on the schematic |
| model with the extracted array capacitances | at most 0.5 |  | LSB |  |  |  | not measured |
| model against transistors, trimmed readings at -40, 0, 40, 85 and 125 C | at most 0.5 |  | C |  |  |  | not measured |
| bounding box of the drawn bridge-capacitor array, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
| self-checking bench of the conversion logic around the model | at least 0, at most 0 |  | count |  |  |  | not measured |
| outputs that are unknown after the start pulse | at least 0, at most 0 |  | count |  |  |  | not measured |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed logic | at least 0, at most 0 |  | count |  |  |  | not measured |

## Set-up and use

The project needs the chip machine's tools on PATH: ngspice, xschem, KLayout, Yosys, Icarus Verilog, tclsh, Python 3 with pytest and the klayout module, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, signoff/pending.

One conversion at the typical corner (1.2 V, 27 C, trim word 16), with its code and temperature printed:

    make convert

Every test (pytest, tcltest and `signoff run` on each configuration in signoff/):

    make test

`make test` builds the leaf netlists from the xschem schematics and the logic's gate netlist and Icarus program first. .ci/run installs what is missing, prints signoff/pending and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and the Tcl scripts that write the regular ones |
| spice/ | ptat_frontend, sar_adc, khutor_thermo and their estimated wire loads, and the d_cosim wrapper of the logic |
| rtl/ | sar_logic.sv and its d_cosim pin map |
| flow/ | the Yosys script that writes the logic's SPICE gate netlist |
| layout/ | the KLayout script of the bridge-capacitor array and the own measurement of two kit rules |
| benches/ | ngspice decks and Tcl command benches, and benches/records/ for records outside CI |
| python/ | the production trim procedure and the transfer line (khutor_trim) |
| signoff/ | the configuration, the copied limits and the list of open items |
| tests/ | pytest, tcltest, the logic's Icarus bench, planted faults |
| doc/ | datasheet, design review, records and failure notes |

## CPU time

| Run | CPU | Source |
|---|---|---|
| one whole-macro conversion with the logic in d_cosim (Icarus), from the 150 us power-up, chgtol 1e-16, 1 us bound | 79 s, 81 s wall | `make convert` at typical and 27 C on an idle machine, timed with /usr/bin/time |
| one whole-macro conversion and 6 us of idle clocks with the gate netlist of the logic on kit cells, from the power-up (the power bench) | 225 s | `signoff sim ... power --corner typical` on an idle machine, timed with /usr/bin/time |
| the whole CI run (.ci/run, 8 cores) | 8,733 s (8,621 s user, 112 s system), 19 min 27 s wall | the .ci/run named above, timed with /usr/bin/time |

The 8,733 s by bench, as shares in proportion to the wall time of each bench's ngspice runs in that CI run (the machine was loaded to about 17 runs on 8 cores, so a conversion took about 120 s of CPU there against 79 s alone):

| Bench | Runs | ngspice decks | CPU, estimated |
|---|---|---|---|
| trimmed | 3 | 48 conversions | 5,760 s |
| supply | 3 | 12 conversions | 1,710 s |
| convert | 9 | 9 conversions | 440 s |
| power | 1 | 1 gate-level conversion | 260 s |
| core_mismatch | 50 | 200 front-end power-ups | 170 s |
| opamp_loop, trim_sweep, startup, headroom | 24 | 27 | 360 s |
| the startup bench with the op-amp fault, at the three corners | 9 | 9 | 50 s |

A 2-core machine would take about 73 minutes for the same CPU, inside the 2 h that CI allows; the trimmed and power benches have 60 minutes a run for such a machine. The earlier runs and what changed are in the note on the CI run time.
