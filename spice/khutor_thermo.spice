* khutor_thermo: front end, SAR converter and conversion logic

.include ptat_frontend.spice
.include sar_adc.spice

.subckt khutor_thermo vdd vss vref clk start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
Xfrontend vdd vss trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend
Xadc vdd vss vref vptat track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp sar_adc
Xlogic vdd vss clk start cmp ready track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic
Xwires vdd vss vptat track cmp_clk ready khutor_thermo_wires
.ends khutor_thermo

* estimated wire loads between the blocks
.subckt khutor_thermo_wires vdd vss vptat track cmp_clk ready
* front end to sampler, about 150 um of Metal2 at 0.1 fF/um
XCvptat vptat vss cparasitic c=15f
* control lines from the logic, about 100 um each
XCtrack track vss cparasitic c=10f
XCcmpclk cmp_clk vss cparasitic c=10f
* front end's ready to the logic, about 200 um
XCready ready vss cparasitic c=20f
.ends khutor_thermo_wires
