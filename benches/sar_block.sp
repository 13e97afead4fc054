* sar_block: three back-to-back conversions of sar_adc under the RTL logic in d_cosim

.include ../spice/sar_adc.spice
.include ../spice/sar_logic_cosim.spice

* one supply as in the macro, with the converter's share read through Vsup
* The run starts from zero with uic, because the operating point of the d_cosim deck does
* not converge at the slow corners; supply and reference rise in 0.5 us.
Vmain vdd_src 0 PWL(0 0 0.5u {vdd})
Rmain vdd_src vdd_logic 1m
Vsup vdd_logic vdd 0
Vref vref_src 0 PWL(0 0 0.5u 0.9)
Rref vref_src vref 100

* clock 1 MHz with 2 ns edges, from 1 us
Vclk clk_src 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_src clk 50

* start rises on the falling edge before E0 = 2 us and is held, so each result at
* E12 chains the next conversion (E0 at 2, 14 and 26 us); it falls before the third result
Vstart start_src 0 PWL(0 0 1.5u 0 1.502u {vdd} 36.5u {vdd} 36.502u 0)
Rstart start_src start 50

* V_PTAT-like input through R2, changed while the previous conversion holds
Vin vin_src 0 PWL(0 0.70 8u 0.70 8.1u 0.41 20u 0.41 20.1u 0.528)
Rin vin_src vin 110k

* ready high, as a running front end gives it
Xlogic vdd_logic 0 clk start cmp vdd_logic track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic
Xadc vdd 0 vref vin track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp sar_adc

* wires between the blocks, as in the macro
XCvin vin 0 cparasitic c=15f
XCtrack track 0 cparasitic c=10f
XCcmp_clk cmp_clk 0 cparasitic c=10f

* outputs into the next stage
Xload9 l9 code9 vdd_logic 0 sg13g2_inv_1
Xload8 l8 code8 vdd_logic 0 sg13g2_inv_1
Xload7 l7 code7 vdd_logic 0 sg13g2_inv_1
Xload6 l6 code6 vdd_logic 0 sg13g2_inv_1
Xload5 l5 code5 vdd_logic 0 sg13g2_inv_1
Xload4 l4 code4 vdd_logic 0 sg13g2_inv_1
Xload3 l3 code3 vdd_logic 0 sg13g2_inv_1
Xload2 l2 code2 vdd_logic 0 sg13g2_inv_1
Xload1 l1 code1 vdd_logic 0 sg13g2_inv_1
Xload0 l0 code0 vdd_logic 0 sg13g2_inv_1
Xloaddone ldone done vdd_logic 0 sg13g2_inv_1

* behind the 1 ohm supply this deck stops with "timestep too small" at the default charge
* tolerance, so it is tightened as in the whole-macro decks
.option chgtol=1e-16

* reset switches held off with the top plates 50 mV above the supply
Xleak vdd_logic 0 vref leak_vin leak_bus leak_top leak_top leak_top vdd 0 vdd sampler
Vleak_top leak_top 0 {vdd + 0.05}
Vleak_vin leak_vin 0 0.5

.control
set num_threads=1
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(done) v(vdd) v(vref) v(clk) v(track) v(cmp_clk) v(cmp) v(xadc.bus) v(xadc.top_msb) v(xadc.top_ref)
save i(vsup) i(vref) i(vleak_top)
tran 1n 42u 0 1n uic

let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let lsb = 0.9 / 1024
let inputs = vector(3)
let inputs[0] = 0.70
let inputs[1] = 0.41
let inputs[2] = 0.528

* each result is read 0.8 us after its E12, and done must rise within 100 ns of E12
let n = 0
while n < 3
  let t_start = 2e-6 + 12e-6 * n
  let t_sample = t_start + 2e-6
  let t_result = t_start + 12e-6
  let t_read = t_result + 0.8e-6
  let t_from = t_result - 0.5e-6
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&t_read
    let code = 2 * code + (level gt half)
  end
  meas tran done_at when v(done)=$&half rise=1 td=$&t_from
  let done_late = abs(done_at - t_result) gt 100n
  let code_error = code + 0.5 - 1024 * inputs[n] / 0.9 + 1000 * done_late
  meas tran bus_level find v(xadc.bus) at=$&t_sample
  let settle_lsb = (bus_level - inputs[n]) / lsb
  echo "code_$&n = $&code"
  echo "code_error_lsb_$&n = $&code_error"
  echo "settle_lsb_$&n = $&settle_lsb"
  echo "code_error_lsb = $&code_error"
  echo "settle_lsb = $&settle_lsb"
  let n = n + 1
end

* converter's own static current, sampled in bit 1 of the last conversion and while tracking
meas tran hold_reset_current avg i(vsup) from=36.35u to=36.48u
meas tran hold_resolved_current avg i(vsup) from=36.85u to=36.98u
meas tran track_current avg i(vsup) from=40.5u to=42u
let hold_reset_na = 1e9 * hold_reset_current
let hold_resolved_na = 1e9 * hold_resolved_current
let track_na = 1e9 * track_current
echo "hold_reset_na = $&hold_reset_na"
echo "hold_resolved_na = $&hold_resolved_na"
echo "track_na = $&track_na"

* energy of the second conversion, supply and reference, from E0 to E12
meas tran charge_vdd integ i(vsup) from=14u to=26u
meas tran charge_vref integ i(vref) from=14u to=26u
meas tran vdd_level avg v(vdd) from=14u to=26u
let energy_vdd_pj = 1e12 * charge_vdd * vdd_level
let energy_vref_pj = -1e12 * charge_vref * 0.9
let power_10ksps_nw = (energy_vdd_pj + energy_vref_pj) * 10 + track_na * vdd_level * 0.88
echo "energy_vdd_pj = $&energy_vdd_pj"
echo "energy_vref_pj = $&energy_vref_pj"
echo "power_10ksps_nw = $&power_10ksps_nw"

* reset switch leakage onto a floating top plate
meas tran leak_current avg i(vleak_top) from=40u to=42u
let leak_pa = -1e12 * leak_current / 3
let leak_lsb_per_us = leak_pa * 1e-18 / 0.67e-12 / lsb
echo "reset_leak_pa = $&leak_pa"
echo "reset_leak_lsb_per_us = $&leak_lsb_per_us"
.endc

.end
