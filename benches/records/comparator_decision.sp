* comparator_decision: sar_comparator on floating inputs, 0.1 LSB of alternating sign at the reset level

* supply, reference and control
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1m
Vref vref_src 0 0.9
Rref vref_src vref 100
Vtrack track_src 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Rtrack track_src track 50
Vcmp_clk cmp_clk_src 0 PULSE(0 {vdd} 2.5u 2n 2n 498n 1u)
Rcmp_clk cmp_clk_src cmp_clk 50

* both inputs float on the capacitance of the array's top plate and are reset to vref
* as in sar_adc; the input is stepped through 6.5 fF while the latch is in reset, and the
* step counts about 100 fF of input pair and switch beside the array
.param input_step={88u * (650f + 100f + 6.5f) / 6.5f}
Ctop top 0 650f
Cref ref 0 650f
Cstep_top step top 6.5f
Cstep_ref 0 ref 6.5f
Vstep step 0 PWL(0 0 2.1u 0 2.102u {input_step} 3.1u {input_step} 3.102u {-input_step}
+ 4.1u {-input_step} 4.102u {input_step} 5.1u {input_step} 5.102u {-input_step}
+ 6.1u {-input_step} 6.102u {input_step} 7.1u {input_step} 7.102u {-input_step}
+ 8.1u {-input_step} 8.102u {input_step} 9.1u {input_step} 9.102u {-input_step}
+ 10.1u {-input_step} 10.102u {input_step} 11.1u {input_step} 11.102u {-input_step})

* the converter's own reset switches, control and buffers around the comparator
Xrst rst_b track vdd 0 sg13g2_inv_2
Xreset vdd 0 vref vref vref top vref ref rst_b 0 vdd sampler
Xclk clkc cmp_clk vdd 0 sg13g2_buf_1
Xdut vdd 0 top ref clkc rst_b cmp_latched sar_comparator
Xcmp cmp cmp_latched vdd 0 sg13g2_buf_1
Xload cmp_seen cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(top) v(ref) v(cmp) v(cmp_clk) v(vdd)
tran 0.5n 12u

* the first decision only sets the latch from its start-up state, so it is left out
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let slowest = 0
let smallest = 1e6
let k = 1
while k < 10
  let t_edge = 2.5e-6 + 1e-6 * k
  let t_from = t_edge - 0.2e-6
  let t_before = t_edge - 0.02e-6
  meas tran decision trig v(cmp_clk) val=$&half rise=1 td=$&t_from targ v(cmp) val=$&half cross=1 td=$&t_from
  meas tran top_level find v(top) at=$&t_before
  meas tran ref_level find v(ref) at=$&t_before
  let input_uv = abs(top_level - ref_level) * 1e6
  if decision gt slowest
    let slowest = decision
  end
  if input_uv lt smallest
    let smallest = input_uv
  end
  let k = k + 1
end
let decision_ns = 1e9 * slowest
let input_uv = smallest
echo "decision_ns = $&decision_ns"
echo "input_uv = $&input_uv"
.endc

.end
