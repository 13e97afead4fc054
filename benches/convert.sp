* convert: one conversion of the whole macro, logic from its RTL in d_cosim

.include ../spice/khutor_thermo.spice
.include ../spice/sar_logic_cosim.spice
.include lib/stimulus.inc

* trim at mid-range
Rtrim4 vdd trim4 10k
Rtrim3 0 trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

Xdut vdd 0 vref clk start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done khutor_thermo

.option xtrtol=7

.control
set num_threads=1
* the default charge tolerance is 10 V on a 1 fF latch node, so 10 ns steps crossed the
* comparator's decision where ngspice stopped (note on the d_cosim stop)
option chgtol=1e-16
* 200 iterations a step before it is cut, as in the start-up decks (note on the timestep stop)
option itl4=200
* trapezoidal in place of the project's gear: a third less CPU, the same nine codes
option method=trap
save v(xdut.vptat) v(vref) v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* The step is bounded at 1 us. The clock edges and the decisions set it while the macro
* converts, and the codes agreed with a 20 ns bound at every corner and temperature.
tran 20n 165u 0 1u uic

* input read in the clock before the start edge at E0 = 152 us, while the sampler tracks it
meas tran vptat_v avg v(xdut.vptat) from=151u to=152u
meas tran vref_v avg v(vref) from=151u to=152u
meas tran vdd_v avg v(vdd) from=151u to=152u
meas tran done_us when v(done)=0.6 rise=1

* result held after E12 = 164 us
let half = vdd_v / 2
let code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=164.8u
  let code = 2 * code + (level gt half)
end

* done must rise within 100 ns of E12, or the code is not this conversion's
let done_late = abs(done_us - 164u) gt 100n
let code_error_lsb = code + 0.5 - 1024 * vptat_v / vref_v + 1000 * done_late
print code vptat_v code_error_lsb
.endc

.end
