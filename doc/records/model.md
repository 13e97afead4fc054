# Model records

The real-number model is model/khutor_thermo.sv, for Icarus (`iverilog -g2012`). sar_adc_model holds the bridge-capacitor array, the sampler and the comparator. ptat_frontend_model gives V_PTAT from operating points of the front end, and khutor_thermo_model joins both to rtl/sar_logic.sv, which it instantiates unchanged.

## Converter

While track is high the bottom plates follow vin and both top plates and the reference node sit at vref. When track falls, the charge on the three floating nodes (top_msb, top_lsb, top_ref) is held. Each bottom plate is then at vref or vss as its dac bit says, and the termination unit bt stays at vss. The floating nodes' voltages follow from their held charge, the driven nodes and the capacitance matrix among all fifteen nodes (vss included). On each rising edge of cmp_clk the comparator takes top_msb less top_ref, and cmp goes high when that lies below the offset, which keeps the trial bit.

Because the floating nodes are linear in the driven nodes, the model inverts the 3 by 3 matrix of the floating nodes once and keeps one weight a bottom plate, so a conversion costs ten sums.

## Parameter file

The file is named by the plusarg `+model_params=PATH`. A missing file or plusarg, a line that is not one of the forms below, an unknown node, a second offset, and a missing offset, bridge, bit capacitor or reference capacitor each stop the run with $fatal.

| Line | Meaning |
|---|---|
| `cap NODE NODE FARADS` | capacitance between two nodes; lines between the same nodes add |
| `offset VOLTS` | comparator input offset, top_msb against top_ref |
| `vptat CELSIUS VDD WORD VOLTS` | V_PTAT of the front end at one operating point |

The nodes are top_msb, top_lsb, top_ref, b9 to b0, bt and vss. `#` starts a comment. ptat_frontend_model takes V_PTAT / T_K between the nearest measured temperatures, then between the nearest measured supplies, at the trim word on the pins, and stops with $fatal outside the measured points. tests/cases/model/nominal.txt holds the nominal array (C_u 20.016 fF, C_b 21.81 fF, C_p 35.55 fF on top_lsb, no offset).

## Linearity

benches/linearity.tcl measures the capacitance matrix of sar_cdac from the netlist that signoff gives, which is the extracted array, by an AC run at 1 MHz with every port driven and each floating node raised in turn. Each transition from code 1 to 1023 is the lowest input that converts to at least that code, found by bisection through the model's own SAR sequence within 4 LSB of its ideal level (over the whole range if it lies outside) to 1e-5 LSB. DNL and INL are taken against the end-point line. The offset is zero here, since it moves every transition alike.

The figures below are from `signoff sim signoff/khutor_thermo.toml linearity --corner CORNER`, model with the extracted array. CPU is user plus system time of that command (`/usr/bin/time`).

| Corner | Worst DNL (LSB) | At code | Worst INL (LSB) | CPU (s) |
|---|---|---|---|---|
| typical | -0.181 | 511 | 0.129 | 8.1 |
| slow_cold | -0.238 | 511 | 0.155 | 6.1 |
| fast_hot | -0.112 | 511 | 0.140 | 6.8 |

The worst code is the b9 transition at every corner, where b9 reads low against the other bits (the array records give its weight error against b5). The LSB sub-array's sawtooth does not appear at that level, because the bridge was sized from the extracted C_p.

The planted fault tests/faults/bridge_sized_by_32.patch sizes the bridge as (32 C_u + C_p) / 32 in the generator of the schematic, its output and the layout script. Applied to a copy of the project and rebuilt with `make netlists layout`, the same command read the extracted bridge as 20.95 fF in place of 21.81 fF, and the dnl row failed at every corner:

| Corner | Worst DNL (LSB) | At code |
|---|---|---|
| typical | +1.196 | 159 |
| slow_cold | +1.106 | 735 |
| fast_hot | +1.305 | 671 |

Each worst code is the last code of a group of 32. The step is larger than the 0.94 LSB that the layout script's own estimate of the smaller bridge gives, because extraction finds 0.19 fF less than that estimate.

## Agreement

benches/agreement.tcl takes the trim reading at 27 C and 1.2 V as the ideal code of V_PTAT from a power-up of the front end alone at word 16, as core_mismatch does, takes the trim word from the product's trim procedure, and converts at -40, 0, 40, 85 and 125 C and 1.2 V with that word, with the whole macro on transistors (the extracted array, the RTL logic in d_cosim). The model takes V_PTAT at the same five points and word from power-ups of the front end alone, the capacitances from the same AC run of the extracted array, and the comparator offset from a block run of sar_comparator at 27 C and 1.2 V (a ramp of 0.1 mV a clock on both inputs' 0.65 pF, read to 0.1 mV). Both codes are read through the product's transfer line. The model applies whatever word the transistors are given, so the comparison does not depend on how the word was found.

The figures below are from the .ci/run named in the README (transistors with the extracted array, and the model with the same array). The comparator's block run read an offset of 0.000 mV at every corner, within its 0.05 mV resolution. The bench took 1,437 s of CPU at the three corners together, nearly all of it in the 15 whole-macro conversions.

| Corner | Trim reading | Trim word | delta_c (C) |
|---|---|---|---|
| typical | 600 | 16 | 0.5 |
| slow_cold | 600 | 16 | 0.0 |
| fast_hot | 602 | 15 | 0.5 |

| Temperature (C) | Corner | V_PTAT, front end alone (V) | Transistors | Model |
|---|---|---|---|---|
| -40 | typical | 0.41036 | 466 | 466 |
| 0 | typical | 0.48066 | 547 | 546 |
| 40 | typical | 0.55098 | 626 | 626 |
| 85 | typical | 0.63016 | 716 | 717 |
| 125 | typical | 0.70052 | 796 | 797 |
| -40 | slow_cold | 0.41008 | 466 | 466 |
| 0 | slow_cold | 0.48015 | 546 | 546 |
| 40 | slow_cold | 0.55021 | 626 | 626 |
| 85 | slow_cold | 0.62906 | 715 | 715 |
| 125 | slow_cold | 0.69914 | 795 | 795 |
| -40 | fast_hot | 0.40943 | 465 | 465 |
| 0 | fast_hot | 0.47981 | 546 | 545 |
| 40 | fast_hot | 0.55026 | 626 | 626 |
| 85 | fast_hot | 0.62964 | 715 | 716 |
| 125 | fast_hot | 0.70022 | 795 | 796 |

At typical and fast_hot delta_c is 0.5 C, at the limit of the specification's 0.5 C. One code is the smallest difference two readings can have, and the readings that differ lie close to a transition: at typical, 0 C gives 1024 x 0.48066 / 0.9 = 546.9 LSB and 85 C gives 717.0 LSB, so a shift of 0.1 LSB in the macro's own conversion decides them. At fast_hot the transistors read one code below the model at 85 and 125 C (and one above at 0 C), the side to which the drivers' leakage from the tracking bus pulls them at ff and 125 C (crossing records), and the model has no leakage. The runs of the bench before the trim reading came from the front end, at 601, 600 and 602 with words 15, 16 and 15, gave the same delta_c of 0.5, 0.0 and 0.5 C.

## Not run

The mismatch record ("Array mismatch record") sampled the typical corner only. No bench or test drives the model's V_PTAT between two measured supplies. The tests cover its interpolation between temperatures and its failure at a trim word or temperature outside the table. The comparator's offset enters the model at 27 C and 1.2 V only.
