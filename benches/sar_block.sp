sar_block: SAR converter on transistors with a bench-side conversion sequence

.include ../spice/sar_adc.spice

* supplies and inputs
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 1
Vbench vdd_bench 0 {vdd}
Vref vref_src 0 0.9
Rref vref_src vref 100
Vin vin_src 0 PWL(0 0.70 4u 0.70 4.01u 0.41 16u 0.41 16.01u 0.70 28u 0.70 28.01u 0.528)
Rin vin_src vin 110k

* conversion sequence of sar_logic modelled on the bench, E0 at 1, 13, 25 and 37 us
* Each bit's trial is its token or its stored decision, and a decision is stored from
* cmp 50 ns before the clock edge that ends the bit.
.param vh={vdd}
Vtrack track_m 0 PULSE({vh} 0 3u 2n 2n 9.998u 12u)
Vhold hold 0 PULSE(0 {vh} 3u 2n 2n 9.998u 12u)
Vgate gate 0 PULSE(0 {vh} 3.1u 2n 2n 10u 12u)
Vclock clock 0 PULSE(0 {vh} 0.5u 2n 2n 0.498u 1u)
Bcmp_clk cmp_clk_m 0 V = v(clock) * v(gate) / {vh}
Vclear clear 0 PULSE(0 {vh} 2.5u 2n 2n 0.4u 12u)
.model sample_switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12

Xtrack track track_m vdd_bench 0 sg13g2_buf_1
Xcmp_clk cmp_clk cmp_clk_m vdd_bench 0 sg13g2_buf_1
Xcmp_load cmp_seen cmp vdd_bench 0 sg13g2_buf_1

Vtoken9 token9 0 PULSE(0 {vh} 3u 2n 2n 0.998u 12u)
Vtoken8 token8 0 PULSE(0 {vh} 4u 2n 2n 0.998u 12u)
Vtoken7 token7 0 PULSE(0 {vh} 5u 2n 2n 0.998u 12u)
Vtoken6 token6 0 PULSE(0 {vh} 6u 2n 2n 0.998u 12u)
Vtoken5 token5 0 PULSE(0 {vh} 7u 2n 2n 0.998u 12u)
Vtoken4 token4 0 PULSE(0 {vh} 8u 2n 2n 0.998u 12u)
Vtoken3 token3 0 PULSE(0 {vh} 9u 2n 2n 0.998u 12u)
Vtoken2 token2 0 PULSE(0 {vh} 10u 2n 2n 0.998u 12u)
Vtoken1 token1 0 PULSE(0 {vh} 11u 2n 2n 0.998u 12u)
Vtoken0 token0 0 PULSE(0 {vh} 12u 2n 2n 0.998u 12u)

Vstore9 store9 0 PULSE(0 {vh} 3.95u 2n 2n 38n 12u)
Vstore8 store8 0 PULSE(0 {vh} 4.95u 2n 2n 38n 12u)
Vstore7 store7 0 PULSE(0 {vh} 5.95u 2n 2n 38n 12u)
Vstore6 store6 0 PULSE(0 {vh} 6.95u 2n 2n 38n 12u)
Vstore5 store5 0 PULSE(0 {vh} 7.95u 2n 2n 38n 12u)
Vstore4 store4 0 PULSE(0 {vh} 8.95u 2n 2n 38n 12u)
Vstore3 store3 0 PULSE(0 {vh} 9.95u 2n 2n 38n 12u)
Vstore2 store2 0 PULSE(0 {vh} 10.95u 2n 2n 38n 12u)
Vstore1 store1 0 PULSE(0 {vh} 11.95u 2n 2n 38n 12u)
Vstore0 store0 0 PULSE(0 {vh} 12.95u 2n 2n 38n 12u)

S9 cmp_seen bit9 store9 0 sample_switch
S8 cmp_seen bit8 store8 0 sample_switch
S7 cmp_seen bit7 store7 0 sample_switch
S6 cmp_seen bit6 store6 0 sample_switch
S5 cmp_seen bit5 store5 0 sample_switch
S4 cmp_seen bit4 store4 0 sample_switch
S3 cmp_seen bit3 store3 0 sample_switch
S2 cmp_seen bit2 store2 0 sample_switch
S1 cmp_seen bit1 store1 0 sample_switch
S0 cmp_seen bit0 store0 0 sample_switch
Sc9 bit9 0 clear 0 sample_switch
Sc8 bit8 0 clear 0 sample_switch
Sc7 bit7 0 clear 0 sample_switch
Sc6 bit6 0 clear 0 sample_switch
Sc5 bit5 0 clear 0 sample_switch
Sc4 bit4 0 clear 0 sample_switch
Sc3 bit3 0 clear 0 sample_switch
Sc2 bit2 0 clear 0 sample_switch
Sc1 bit1 0 clear 0 sample_switch
Sc0 bit0 0 clear 0 sample_switch
C9 bit9 0 100f
C8 bit8 0 100f
C7 bit7 0 100f
C6 bit6 0 100f
C5 bit5 0 100f
C4 bit4 0 100f
C3 bit3 0 100f
C2 bit2 0 100f
C1 bit1 0 100f
C0 bit0 0 100f

Btrial9 trial9 0 V = max(v(token9), min(v(bit9), v(hold)))
Btrial8 trial8 0 V = max(v(token8), min(v(bit8), v(hold)))
Btrial7 trial7 0 V = max(v(token7), min(v(bit7), v(hold)))
Btrial6 trial6 0 V = max(v(token6), min(v(bit6), v(hold)))
Btrial5 trial5 0 V = max(v(token5), min(v(bit5), v(hold)))
Btrial4 trial4 0 V = max(v(token4), min(v(bit4), v(hold)))
Btrial3 trial3 0 V = max(v(token3), min(v(bit3), v(hold)))
Btrial2 trial2 0 V = max(v(token2), min(v(bit2), v(hold)))
Btrial1 trial1 0 V = max(v(token1), min(v(bit1), v(hold)))
Btrial0 trial0 0 V = max(v(token0), min(v(bit0), v(hold)))
Xdac9 dac9 trial9 vdd_bench 0 sg13g2_buf_1
Xdac8 dac8 trial8 vdd_bench 0 sg13g2_buf_1
Xdac7 dac7 trial7 vdd_bench 0 sg13g2_buf_1
Xdac6 dac6 trial6 vdd_bench 0 sg13g2_buf_1
Xdac5 dac5 trial5 vdd_bench 0 sg13g2_buf_1
Xdac4 dac4 trial4 vdd_bench 0 sg13g2_buf_1
Xdac3 dac3 trial3 vdd_bench 0 sg13g2_buf_1
Xdac2 dac2 trial2 vdd_bench 0 sg13g2_buf_1
Xdac1 dac1 trial1 vdd_bench 0 sg13g2_buf_1
Xdac0 dac0 trial0 vdd_bench 0 sg13g2_buf_1

Xdut vdd 0 vref vin track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp sar_adc

* comparator alone, 0.1 LSB overdrive of alternating sign at the reset level
Vctop ctop_src 0 PULSE(0.899956 0.900044 1u 2n 2n 0.998u 2u)
Rctop ctop_src ctop 1k
Cctop ctop 0 0.65p
Vcref cref_src 0 0.9
Rcref cref_src cref 1k
Ccref cref 0 0.65p
Vcclk cclk_m 0 PULSE(0 {vh} 0.5u 2n 2n 0.498u 1u)
Xcclk cclk cclk_m vdd_bench 0 sg13g2_buf_1
Xcomparator vdd_bench 0 ctop cref cclk vdd_bench ccmp sar_comparator
Xccmp_load ccmp_seen ccmp vdd_bench 0 sg13g2_buf_1

* reset switch held off with its top plate 50 mV above the supply
Vleak_top leak_top 0 {vdd + 0.05}
Xleak vdd_bench 0 leak_vref leak_vin leak_bus leak_top leak_lsb leak_ref vdd_bench 0 vdd_bench sampler
Vleak_vin leak_vin 0 0.5
Vleak_ref leak_ref 0 0.9
Vleak_vref leak_vref 0 0.9
Vleak_lsb leak_lsb 0 0.9

.control
set num_threads=1
save v(bit9) v(bit8) v(bit7) v(bit6) v(bit5) v(bit4) v(bit3) v(bit2) v(bit1) v(bit0)
save v(vdd_bench) v(xdut.bus) v(xdut.top_msb) v(xdut.top_ref) v(cclk) v(ccmp) i(Vsup) i(Vref) i(Vleak_top)
tran 2n 49.6u

* codes against floor(1024 vin / vref), read after the last decision is stored
let half = 0.5 * v(vdd_bench)[length(v(vdd_bench)) - 1]
let lsb = 0.9 / 1024
let vins = vector(4)
let vins[0] = 0.70
let vins[1] = 0.41
let vins[2] = 0.70
let vins[3] = 0.528
let n = 0
while n < 4
  let t_read = 13.1e-6 + 12e-6 * n
  let code = 0
  let k = 0
  while k < 10
    meas tran bit_level find v(bit$&k) at=$&t_read
    if bit_level > half
      let code = code + 2 ^ k
    end
    let k = k + 1
  end
  let code_error = code - floor(1024 * vins[n] / 0.9)
  let t_sample = 3e-6 + 12e-6 * n
  meas tran bus_level find v(xdut.bus) at=$&t_sample
  let settle_lsb = (bus_level - vins[n]) / lsb
  echo "code_$&n = $&code"
  echo "code_error_$&n = $&code_error"
  echo "settle_lsb_$&n = $&settle_lsb"
  let n = n + 1
end

* comparator alone, from the clock edge to cmp in both directions
meas tran decision_rise trig v(cclk) val=$&half td=10.4u rise=1 targ v(ccmp) val=$&half td=10.4u rise=1
meas tran decision_fall trig v(cclk) val=$&half td=11.4u rise=1 targ v(ccmp) val=$&half td=11.4u fall=1
let decision_ns = 1e9 * max(decision_rise, decision_fall)
echo "decision_ns = $&decision_ns"

* energy of the last conversion, supply and reference
meas tran charge_vdd integ i(Vsup) from=37u to=49u
meas tran charge_vref integ i(Vref) from=37u to=49u
meas tran idle_current avg i(Vsup) from=49.3u to=49.6u
let energy_vdd_pj = -1e12 * charge_vdd * 2 * half
let energy_vref_pj = -1e12 * charge_vref * 0.9
let idle_nw = -1e9 * idle_current * 2 * half
let power_uw = (energy_vdd_pj + energy_vref_pj) * 1e-2 + idle_nw * 1e-3 * 0.88
echo "energy_vdd_pj = $&energy_vdd_pj"
echo "energy_vref_pj = $&energy_vref_pj"
echo "idle_nw = $&idle_nw"
echo "power_10ksps_uw = $&power_uw"

* reset switch off with its drain 50 mV above the supply
meas tran leak_current avg i(Vleak_top) from=1u to=2u
let leak_pa = -1e12 * leak_current
let leak_lsb_per_us = leak_pa * 1e-18 / 0.65e-12 / lsb
echo "reset_leak_pa = $&leak_pa"
echo "reset_leak_lsb_per_us = $&leak_lsb_per_us"
.endc
.end
