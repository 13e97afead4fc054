opamp_loop: loop gain of the ptat core loop through the Miller op-amp, run by benches/opamp_loop.tcl

.include ../spice/ptat_frontend.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1m

* trim at mid-range through the pin resistance
rt4 vdd trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

* front end built out here so the loop can be broken at the op-amp output
xcore vdd 0 vg vcp va vb vptat nbias ptat_core
xamp vdd 0 vb va vx nbias vcp o1 ptat_opamp
xstart vdd 0 vg vcp o1 ready ptat_startup
xtrim vdd 0 vptat trim4 trim3 trim2 trim1 trim0 ptat_trim
xwires 0 vg vcp va vb vptat nbias o1 ptat_frontend_wires

* sampler input as the next stage
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

* loop break: 0 V in series, current injected at the driver side
vinj vg vx dc 0 ac 0
iinj 0 vx dc 0 ac 0

* transfer line at the run's own temperature, for the operating-point check
bline line 0 v=1.758e-3*(temper + 273.15)

.control
set num_threads=1

* benches/opamp_loop.tcl runs this deck with a nodeset on every node from a power-up, which
* the operating point below starts from
option rshunt=1e20

* operating point, which the bench checks against the line and for balanced branch tops
op
setplot const
let vptat_op = op1.vptat
let line_op = op1.line
let balance_op = abs(op1.va - op1.vb)
print vptat_op line_op balance_op

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
let tv = -v(vx)/v(vg)
setplot const
let tvs = ac1.tv

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let iload = -i(vinj)
let ti = (1 - iload)/iload
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_gain.txt real(tloop) imag(tloop)
.endc

.end
