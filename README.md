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

The bridge capacitor is sized as C_b = (32 C_u + C_p) / 31, where 32 C_u is the LSB sub-array with its termination unit and C_p is the parasitic of the LSB-side top plate. This keeps the sawtooth that repeats every 32 codes out of the transfer curve. In this first circuit C_p is the wire-load estimate of spice/sar_adc_wires.spice (the TopMetal1 strap between the 31 LSB-side plates and the reset switch, 6 fF), because the array is not drawn yet. The value is fixed in the schematic (xschem/sar_cdac.tcl, which writes xschem/sar_cdac.sch).

The pins, the transfer line, the timing and the trim are given in the datasheet (doc/datasheet.md). The findings of the design review and the runs that cover them are in doc/design_review.rst, and design failures met on the way are in doc/notes/.

## Results

RESULTS_TABLE

## Set-up and use

The project needs the chip machine's tools on PATH: ngspice, xschem, Yosys, Icarus Verilog, tclsh, Python 3 with pytest, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items, signoff/pending.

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
| benches/ | ngspice decks and Tcl command benches, and benches/records/ for records outside CI |
| python/ | the production trim procedure and the transfer line (khutor_trim) |
| signoff/ | the configuration, the copied limits and the list of open items |
| tests/ | pytest, tcltest, the logic's Icarus bench, planted faults |
| doc/ | datasheet, design review, records and failure notes |

## CPU time

CPU_TABLE
