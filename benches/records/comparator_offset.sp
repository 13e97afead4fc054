comparator_offset: input offset of sar_comparator from a slow ramp at the reset level

* supply and clock
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1m
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 50

* both inputs float on 0.65 pF in the converter, so they are driven here through 1 kohm
* the top input rises 0.1 mV per comparison from 6 mV below the reference
Vtop top_src 0 PWL(0 0.894 120u 0.906)
Rtop top_src top 1k
Ctop top 0 0.65p
Vref ref_src 0 0.9
Rref ref_src ref 1k
Cref ref 0 0.65p

Xdut vdd 0 top ref clkc vdd cmp sar_comparator
Xclk clkc clk vdd 0 sg13g2_buf_1
Xload cmp_seen cmp vdd 0 sg13g2_buf_1

* behind the 1 ohm supply some mismatch samples stop with "timestep too small" at vdd just
* after a clock edge at the default charge tolerance, so it is tightened as in the whole-macro decks
.option chgtol=1e-16

.control
set num_threads=1
save v(top) v(cmp) v(vdd)
tran 2n 121u 0 2n

* Each decision is read 50 ns before its evaluation ends, where the logic stores it. The
* first two are left out while the output latch leaves its start-up state.
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let flip = 0
let reversals = 0
let k = 2
while k < 120
  let t_read = 0.95e-6 + 1e-6 * k
  meas tran level find v(cmp) at=$&t_read
  if level lt half
    if flip eq 0
      let flip = k
    end
  else
    if flip gt 0
      let reversals = reversals + 1
    end
  end
  let k = k + 1
end

* top input at the first comparison that found it above the reference, less half a step;
* an offset beyond the ramp reads outside the run and fails the measure
let t_flip = 0.5e-6 + 1e-6 * flip
if flip lt 3
  let t_flip = 1
end
meas tran crossing find v(top) at=$&t_flip
let offset_mv = 1000 * (crossing - 0.9) - 0.05
* referred to V_PTAT through the array's attenuation at the top plate. It was 0.911 with the
* 20 um2 pair, and the 40 um2 pair adds 38 fF to the 713 fF of the node.
let offset_k = offset_mv / 0.865 / 1.758
* a one-point trim at 27 C leaves the fraction (300.15 K - T) / 300.15 K of it
let trimmed_k_125c = offset_k * (300.15 - 398.15) / 300.15
echo "first_flip = $&flip"
echo "reversals = $&reversals"
echo "offset_mv = $&offset_mv"
echo "offset_k = $&offset_k"
echo "trimmed_k_125c = $&trimmed_k_125c"
.endc
.end
