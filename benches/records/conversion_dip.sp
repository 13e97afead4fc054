conversion_dip: chained conversions of the whole macro across a 1 us dip of the supply to half

.include ../../spice/khutor_thermo.spice
.include ../../spice/sar_logic_cosim.spice

* supply and reference
* power-up along the specification's 100 us ramp, then a dip from 166.2 us with 10 ns edges,
* during the trials of the second conversion (E0 = 162 us)
Vsup vdd_src 0 PWL(0 0 100u {vdd} 166.2u {vdd} 166.21u {vdd/2} 167.21u {vdd/2} 167.22u {vdd})
Rsup vdd_src vdd 1m
Vref vref_src 0 PWL(0 0 100u 0.9)
Rref vref_src vref 100

* clock 1 MHz, 2 ns edges, from 150 us
Vclk clk_src 0 PULSE(0 {vdd} 150u 2n 2n 498n 1u)
Rclk clk_src clk 50

* start high from before the first clock edge and held, so every result chains the next
* conversion (E0 at 150, 162, 174 us and on)
Vstart start_src 0 PWL(0 0 149.5u 0 149.502u {vdd})
Rstart start_src start 50

* trim at mid-range
Rtrim4 vdd trim4 10k
Rtrim3 0 trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

Xdut vdd 0 vref clk start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done khutor_thermo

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

.option xtrtol=7

.control
set num_threads=1
* the charge tolerance and integration of the conversion benches
option chgtol=1e-16
option method=trap
save v(xdut.vptat) v(xdut.ready) v(vref) v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 225u 0 1u uic
* kept in the run folder, so the measures can be read again without a rerun
write conversion_dip.raw

meas tran ready_min min v(xdut.ready) from=166u to=225u
meas tran ready_dip min v(xdut.ready) from=166.2u to=167.2u

* each done, the code held after it, and the input over the clock before its sample ended
* A failed measure keeps its old value, so the time is cleared before each one.
let half = 0.6
foreach k 1 2 3 4 5 6
  let done_time = 0
  meas tran done_time when v(done)=0.6 rise=$k
  if done_time > 0
    let hold_time = done_time + 0.8u
    let code = 0
    foreach bit 9 8 7 6 5 4 3 2 1 0
      meas tran level find v(code$bit) at=$&hold_time
      let code = 2 * code + (level gt half)
    end
    let sample_end = done_time - 10u
    let sample_begin = done_time - 11u
    meas tran vptat_sampled avg v(xdut.vptat) from=$&sample_begin to=$&sample_end
    let ideal = 1024 * vptat_sampled / 0.9
    let done_us = done_time * 1e6
    echo done_us_$k = $&done_us
    echo code_$k = $&code
    echo ideal_$k = $&ideal
  else
    echo conversion $k gave no done
  end
end
.endc

.end
