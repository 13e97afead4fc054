* pins of khutor_thermo driven as the bench drives them

* supply and reference
* The macro powers up from zero with the specification's 100 us ramp, and the clock starts at
* 150 us, after the start-up time allowed by the specification. A whole-macro operating point
* does not converge (see the note on it), so the decks run from zero with uic.
* The supply grid is near ideal: kit cells behind 10 mohm or more stop ngspice at clock edges.
Vsup vdd_src 0 PWL(0 0 100u {vdd})
Rsup vdd_src vdd 1m
Vref vref_src 0 PWL(0 0 100u 0.9)
Rref vref_src vref 100

* clock 1 MHz, 2 ns edges, from 150 us
Vclk clk_src 0 PULSE(0 {vdd} 150u 2n 2n 498n 1u)
Rclk clk_src clk 50

* start rises on the falling edge before E0 = 152 us and falls a clock later
Vstart start_src 0 PWL(0 0 151.5u 0 151.502u {vdd} 152.5u {vdd} 152.502u 0)
Rstart start_src start 50

* outputs into the next stage
Xload9 l9 code9 vdd 0 sg13g2_inv_1
Xload8 l8 code8 vdd 0 sg13g2_inv_1
Xload7 l7 code7 vdd 0 sg13g2_inv_1
Xload6 l6 code6 vdd 0 sg13g2_inv_1
Xload5 l5 code5 vdd 0 sg13g2_inv_1
Xload4 l4 code4 vdd 0 sg13g2_inv_1
Xload3 l3 code3 vdd 0 sg13g2_inv_1
Xload2 l2 code2 vdd 0 sg13g2_inv_1
Xload1 l1 code1 vdd 0 sg13g2_inv_1
Xload0 l0 code0 vdd 0 sg13g2_inv_1
Xloaddone ldone done vdd 0 sg13g2_inv_1
