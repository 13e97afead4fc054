frontend_supply: V_PTAT of the front end against the supply at the run's temperature

.include ../../spice/ptat_frontend.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* trim at mid-range (16) through the pin resistance
rt4 vdd trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend

* next stage
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

.control
set num_threads=1

* The configured shunt conductance stalls gmin and source stepping of the core, so it is
* dropped here, and the supply is swept out from 1.2 V so each point starts from the last.
option rshunt=1e20
dc vsup 1.2 1.08 -0.01
let balance_low = v(xdut.va) - v(xdut.vb)
dc vsup 1.2 1.32 0.01
let balance_high = v(xdut.va) - v(xdut.vb)
setplot const

let vptat_nominal_v = dc1.vptat[0]
let shift_low_mv = 1000*(dc1.vptat[12] - dc1.vptat[0])
let shift_high_mv = 1000*(dc2.vptat[12] - dc2.vptat[0])
let shift_low_c = shift_low_mv/1.758
let shift_high_c = shift_high_mv/1.758
let balance_worst_mv = 1000*max(vecmax(abs(dc1.balance_low)), vecmax(abs(dc2.balance_high)))
print vptat_nominal_v balance_worst_mv
print shift_low_mv shift_high_mv shift_low_c shift_high_c
.endc

.end
