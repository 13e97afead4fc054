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

The table is signoff's spec/table.md from the .ci/run of 2026-12-26 at commit e54d858, on a clean clone with ../shared beside it and an empty HOME (`signoff run -j 4 signoff/khutor_thermo.toml`). Its verdict is SIGNOFF PASS: lock 2 of 2, every row of the specification met, and the three planted faults (op-amp inputs swapped, bridge sized by 32, comparator decision inverted) each fail their row. The same run gave SIGNOFF PASS for signoff/sar_cdac.toml (DRC, LVS, extraction, the lsb_weight row at three corners and the layout fault) and for signoff/crossings.toml. signoff/pending lists the design items that stay open.

The sampler, drivers, comparator and front end are simulated from their schematics with estimated wire loads, and the bridge-capacitor array from its extracted layout, in every row that converts: the cells.spice of each convert, trimmed, supply, agreement and power run holds the flat extracted sar_cdac, while signoff's status column still says "on the schematic" for those rows. The phase margin and the core's operating points are schematic only. The DNL row comes from the model with the capacitance matrix of the extracted array, measured at each corner, and the agreement row compares the model with the whole macro. The whole-macro conversions run the logic from its RTL in d_cosim with kit cells on every pin, and the power row runs the logic's gate netlist on the kit's cells. The flow rows come from the routed logic (OpenROAD, ihp-sg13g2 platform).

The stretch limit of the trimmed reading (1 C) is met at typical and slow_cold and missed at fast_hot, where the trim reading at 27 C was 601 and chose word 15, so every point reads 0.4 to 1.4 C low and 125 C at 1.08 V reads -1.4 C. One trim step moves the reading at 125 C by about 1.3 C, so the stretch limit is within one trim step there. The supply row reads -0.5 C at fast_hot, its limit, because the fine reading at 1.2 V lies 0.004 LSB above a transition and the whole code at 1.08 V fell one code below those at 1.2 and 1.32 V; the fine readings move by 0.27 LSB (0.14 C) over the supply range (trimmed and supply benches of that run, transistors with the extracted array).

The noise row is an estimate from .noise, because ngspice's devices are silent in a transient. The noise bench runs .noise of the input that the converter samples, with the tracking converter as load, at operating points taken from power-ups. A reading carries 0.76 to 0.78 LSB rms at 125 C, and 3 sigma of a trimmed reading's noise at 125 C is 1.74 to 1.75 C, within the row's 2 C. Added on either side of the trimmed readings at 125 C it gives -3.1 to +1.4 C, so the 2 C accuracy is missed with noise at 125 C (noise and trimmed benches of that run, the front end's schematic with the extracted array). This stands open in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro in ngspice, every analog block on transistors and the logic acting: code + 0.5 against 1024 V_PTAT / V_REF, done 12 clocks after start | at least -2, at most 2 | -0.50732 | LSB | typical temp=125 | -0.50732 | 0.25054 | met on the schematic |
| the same conversion at every corner | at least -2, at most 2 | -0.83142 | LSB | fast_hot temp=-40 | -0.83142 | 0.82683 | met on the schematic |
| reading after a one-point trim at 27 C and 1.2 V; transistors, with the extracted array | at least -2, at most 2 | -1.4 | C | fast_hot | -1.4 | 0.1 | met on the schematic |
| the same reading held to the stretch limit | at least -1, at most 1 | -1.4 | C | fast_hot | -1.4 | 0.1 | missed on the schematic (stretch) |
| core operating points at -40, 27 and 125 C with fixed-seed mismatch, trimmed at 27 C; every sample | at least -3.5, at most 3.5 | 2.1 | C | typical sample 39 | -1.9 | 2.1 | met on the schematic |
| untrimmed reading error at 27 C, reported as mean -/+ 3 sigma | no limit | -16.771 | C | typical, 3sigma of 50 samples | -16.771 | 16.951 | measured on the schematic (stretch) |
| reading shift over 1.08 to 1.32 V at 27 C; transistors | at least -0.5, at most 0.5 | -0.5 | C | fast_hot temp=27 | -0.5 | 0.026 | met on the schematic |
| trimmed V_PTAT at 125 C, so the output mirror keeps its headroom at 1.08 V | at most 0.85 | 0.70065 | V | fast_hot temp=125 vdd=1.08 | 0.69867 | 0.70065 | met on the schematic |
| smallest rise of V_PTAT from one trim code to the next, over all 31 steps | at least 0 | 0.28588 | % | slow_cold temp=125 | 0.28588 | 0.30258 | met on the schematic |
| core loop through the Miller op-amp; schematic | at least 55 | 66.306 | deg | fast_hot temp=-40 | 66.306 | 70.943 | met on the schematic |
| from the end of a 100 us supply ramp until V_PTAT stays within 0.5 LSB of its final value, which lies within 5% of the transfer line | at most 50 | 37.15 | us | slow_cold temp=-40 | 20.35 | 37.15 | met on the schematic |
| all supply and reference pins at 10 kS/s, clock running; transistors | at most 25 | 18.29 | uW | typical | 18.29 | 18.29 | met on the schematic |
| model with the extracted array capacitances | at most 0.5 | 0.2381 | LSB | slow_cold | 0.1119 | 0.2381 | met |
| model against transistors, trimmed readings at -40, 0, 40, 85 and 125 C | at most 0.5 | 0.5 | C | typical | 0 | 0.5 | met on the schematic |
| bounding box of the drawn bridge-capacitor array, reported | no limit | 6511.3 | um2 | the bounding box of sar_cdac | 6511.3 | 6511.3 | measured (stretch) |
| self-checking bench of the conversion logic around the model | at least 0, at most 0 | 0 | count | typical | 0 | 0 | met |
| outputs that are unknown after the start pulse | at least 0, at most 0 | 0 | count | typical | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 | 99.07 | ns | typical | 99.07 | 99.07 | met |
| worst hold slack of the routed logic at the slow and fast corners | at least 0 | 0.124 | ns | typical | 0.124 | 0.124 | met |
| routing and DRC violations of the routed logic | at least 0, at most 0 | 0 | count | typical | 0 | 0 | met |
| 3 sigma of the trimmed reading's noise at 125 C: the reading's own and the trim reading's scaled by 398/300; an estimate from .noise of the sampled input, 1 Hz to 1 GHz, with the tracking converter as load | at most 2 | 1.7535 | C | slow_cold | 1.7407 | 1.7535 | met on the schematic |
| core loop through the Miller op-amp, at every crossing of -180 degrees up to 1 GHz; schematic | at least 10 | 25.936 | dB | fast_hot temp=125 | 25.936 | 30.953 | met on the schematic |
| largest closed-loop gain of the core loop against its low-frequency value; schematic | at most 1.3 | 1.0262 | ratio | fast_hot temp=-40 | 1.0087 | 1.0262 | met on the schematic |
| from a supply step with a 10 ns edge until V_PTAT stays within 0.5 LSB of its final value, which lies within 5% of the transfer line, with ready high | at most 50 | 41.917 | us | slow_cold ramp=10n temp=125 | 23.039 | 41.917 | met on the schematic |
| the same from the end of a supply ramp of 1 to 100 us | at most 50 | 41.704 | us | slow_cold ramp=1u temp=125 | 20.317 | 41.704 | met on the schematic |
| the same from the end of a 1 us dip of the supply to half its value, after a power-up along the 100 us ramp | at most 50 | 37.631 | us | slow_cold temp=-40 | 18.405 | 37.631 | met on the schematic |

## Set-up and use

The project needs the chip machine's tools on PATH: ngspice, xschem, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, tclsh, Python 3 with pytest and the klayout module, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, signoff/pending.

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
| model/ | the real-number SystemVerilog model of the macro (khutor_thermo.sv) |
| flow/ | the OpenROAD flow of the logic (flow.tcl with its configuration and constraints), and the Yosys script that writes its SPICE gate netlist |
| layout/ | the KLayout script of the bridge-capacitor array and the own measurement of two kit rules |
| benches/ | ngspice decks and Tcl command benches, and benches/records/ for records outside CI |
| python/ | the production trim procedure and the transfer line (khutor_trim) |
| signoff/ | the configuration, the copied limits and the list of open items |
| tests/ | pytest, tcltest, a short Icarus test of the logic, planted faults, and the project's own test inputs in tests/cases/ |
| doc/ | datasheet, design review, records, failure notes and the datasheet's plots |
| scripts/ | set-up, and the plots of the datasheet (`make plots`, which needs matplotlib) |

## Run time

The .ci/run named above took 56 min 23 s on 8 cores and 13,209 s of CPU (13,084 s user, 125 s system), timed with /usr/bin/time. This is over the specification's aim of 30 minutes. signoff runs at most 4 simulations at once (`-j 4`, set in the Makefile), and every bench runs its conversions one at a time, so the trimmed bench's 16 conversions a corner in series set the wall time.

The wall time of each bench's run folders in that run, from the first file written to the last, summed over the bench's corners:

| Bench | ngspice runs | Run folders | Longest folder |
|---|---|---|---|
| trimmed | 48 conversions | 5,981 s | 2,046 s |
| agreement | 15 conversions, and front-end power-ups, comparator and array runs | 2,168 s | 744 s |
| supply | 9 conversions and 3 front-end power-ups | 1,190 s | 421 s |
| convert | 9 conversions | 1,149 s | 148 s |
| startup_ramp, startup_dip, startup | 45 | 768 s | 29 s |
| noise | 6 power-ups with the tracking converter, and 6 operating points with .noise | 377 s | 134 s |
| power | 1 gate-level conversion | 361 s | 361 s |
| core_mismatch | 200 front-end power-ups | 307 s | 8 s |
| opamp_loop, trim_sweep, headroom | 24 | 216 s | 39 s |
| flow | 1 | 110 s | 110 s |

A whole-macro conversion with the logic in d_cosim took 105 to 148 s of wall time in the convert bench of that run, from the 150 us power-up with trapezoidal integration, chgtol 1e-16, xtrtol 7, 200 iterations a step and a 1 us bound. The earlier run at bd01f88, on an idle machine, took 9,316 s of CPU and 39 min 35 s, with 90 s of CPU a conversion on average. The same convert deck at typical and 27 C, run side by side with the front end before and after the filtered sink bias on the same machine on 2026-12-26, took 138.9 s and 126.9 s of CPU with the same number of time points, so the longer run comes from the machine, not from the circuit. The benches have `minutes` for a 2-core machine: 45 (convert), 60 (supply, power, agreement) and 100 (trimmed). The earlier runs, what changed and what was tried and not taken are in the note on the CI run time.
