* power: one conversion and idle clocks of the whole macro on transistors, scaled to 10 kS/s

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

.control
set num_threads=1
* the gate netlist stops at a clock edge with the default charge tolerance, even behind 1 mohm
option chgtol=1e-16
* Trapezoidal with a 0.5 us bound and 200 iterations a step: once the logic took ready, gear
* with a 1 us bound stopped at 163.5 us, and trapezoidal with it at 152 us (note on the
* power deck's stop).
option method=trap itl4=200
* only what the measures read is kept: with every vector a gate-level run grew past 1.1 GB
save v(vdd_src) v(vref_src) i(vsup) i(vref)
tran 5n 170u 0 0.5u uic

* power drawn from the supply and reference sources
let supply_w = -v(vdd_src) * i(vsup) - v(vref_src) * i(vref)

* conversion from E0 = 152 us to E12 = 164 us, idle clocks from 165 to 170 us
meas tran conversion_j integ supply_w from=152u to=164u
meas tran idle_w avg supply_w from=165u to=170u

* one conversion each 100 us, idle for the rest
let power_uw = 1e6 * (conversion_j + idle_w * 88u) / 100u
print power_uw idle_w conversion_j
.endc

.end
