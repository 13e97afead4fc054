* convert: one conversion of the whole macro on transistors

.include ../spice/khutor_thermo.spice
.include ../build/logic/sar_logic.spice
.include lib/stimulus.inc

* trim at mid-range
Rtrim4 vdd trim4 10k
Rtrim3 0 trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

Xdut vdd 0 vref clk start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done khutor_thermo

* the gate netlist behind the 1 ohm supply stops at the first clock edge with the default
* charge tolerance, so it is tightened here; KLU with a 10 ns step (see the note on the CI run time)
.option chgtol=1e-16 klu

.control
* only what the measures read is kept: with every vector a gate-level run grew past 1.1 GB
save v(xdut.vptat) v(vref) v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 165u uic

* input sampled between E1 and E2 (153 and 154 us)
meas tran vptat_v avg v(xdut.vptat) from=153u to=154u
meas tran vref_v avg v(vref) from=153u to=154u
meas tran vdd_v avg v(vdd) from=153u to=154u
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
