* sar_logic from its RTL, run by Icarus in d_cosim, with kit cells on every pin
.subckt sar_logic vdd vss clk start cmp ready track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* input buffers
xbuffer_clk clk_buffered clk vdd vss sg13g2_buf_1
xbuffer_start start_buffered start vdd vss sg13g2_buf_1
xbuffer_cmp cmp_buffered cmp vdd vss sg13g2_buf_1
xbuffer_ready ready_buffered ready vdd vss sg13g2_buf_1

* The bridges are referred to ground, so vss must be the ground node.
ainputs [clk_buffered start_buffered cmp_buffered ready_buffered]
+ [clk_digital start_digital cmp_digital ready_digital]
+ logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* rtl: one vector each way, first pin to the msb
acore [clk_digital start_digital cmp_digital ready_digital]
+ [track_digital cmp_clk_digital dac9_digital dac8_digital dac7_digital dac6_digital
+ dac5_digital dac4_digital dac3_digital dac2_digital dac1_digital dac0_digital
+ code9_digital code8_digital code7_digital code6_digital code5_digital code4_digital
+ code3_digital code2_digital code1_digital code0_digital done_digital]
+ logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=2n
+ sim_args=["$ROOT/build/logic/sar_logic_cosim.vvp"]

* Outputs are unknown until the first start edge, because the logic has no
* reset. They are driven low then, so no driver sits at mid-rail.
aoutputs
+ [track_digital cmp_clk_digital dac9_digital dac8_digital dac7_digital dac6_digital
+ dac5_digital dac4_digital dac3_digital dac2_digital dac1_digital dac0_digital
+ code9_digital code8_digital code7_digital code6_digital code5_digital code4_digital
+ code3_digital code2_digital code1_digital code0_digital done_digital]
+ [track_level cmp_clk_level dac9_level dac8_level dac7_level dac6_level
+ dac5_level dac4_level dac3_level dac2_level dac1_level dac0_level
+ code9_level code8_level code7_level code6_level code5_level code4_level
+ code3_level code2_level code1_level code0_level done_level]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise=200p t_fall=200p

* output drivers
xdriver_track track track_level vdd vss sg13g2_buf_1
xdriver_cmp_clk cmp_clk cmp_clk_level vdd vss sg13g2_buf_1
xdriver_dac9 dac9 dac9_level vdd vss sg13g2_buf_1
xdriver_dac8 dac8 dac8_level vdd vss sg13g2_buf_1
xdriver_dac7 dac7 dac7_level vdd vss sg13g2_buf_1
xdriver_dac6 dac6 dac6_level vdd vss sg13g2_buf_1
xdriver_dac5 dac5 dac5_level vdd vss sg13g2_buf_1
xdriver_dac4 dac4 dac4_level vdd vss sg13g2_buf_1
xdriver_dac3 dac3 dac3_level vdd vss sg13g2_buf_1
xdriver_dac2 dac2 dac2_level vdd vss sg13g2_buf_1
xdriver_dac1 dac1 dac1_level vdd vss sg13g2_buf_1
xdriver_dac0 dac0 dac0_level vdd vss sg13g2_buf_1
xdriver_code9 code9 code9_level vdd vss sg13g2_buf_1
xdriver_code8 code8 code8_level vdd vss sg13g2_buf_1
xdriver_code7 code7 code7_level vdd vss sg13g2_buf_1
xdriver_code6 code6 code6_level vdd vss sg13g2_buf_1
xdriver_code5 code5 code5_level vdd vss sg13g2_buf_1
xdriver_code4 code4 code4_level vdd vss sg13g2_buf_1
xdriver_code3 code3 code3_level vdd vss sg13g2_buf_1
xdriver_code2 code2 code2_level vdd vss sg13g2_buf_1
xdriver_code1 code1 code1_level vdd vss sg13g2_buf_1
xdriver_code0 code0 code0_level vdd vss sg13g2_buf_1
xdriver_done done done_level vdd vss sg13g2_buf_1
.ends sar_logic
