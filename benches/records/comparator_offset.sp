comparator_offset: input offset of sar_comparator from a slow ramp at the reset level

* supply and clock
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 50

* both inputs float on 0.65 pF in the converter, so they are driven here through 1 kohm
* the top input rises 0.05 mV per comparison from 4 mV below the reference, and the
* first two comparisons are skipped while the latch leaves its operating point
Vtop top_src 0 PWL(0 0.896 160u 0.904)
Rtop top_src top 1k
Ctop top 0 0.65p
Vref ref_src 0 0.9
Rref ref_src ref 1k
Cref ref 0 0.65p

Xdut vdd 0 top ref clk vdd cmp sar_comparator
Xload cmp_seen cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(top) v(cmp) v(vdd)
tran 5n 160u
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran flip when v(cmp)=$&half td=2u fall=1
meas tran crossing find v(top) at=$&flip
let offset_mv = 1000 * (crossing - 0.9) - 0.025
let offset_k = offset_mv * 0.5 / 0.879
echo "offset_mv = $&offset_mv"
echo "offset_k = $&offset_k"
.endc
.end
