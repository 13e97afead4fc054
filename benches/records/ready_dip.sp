ready_dip: ready of the ptat front end through a 1 us dip of the supply to half its value

.include ../../spice/ptat_frontend.spice

* power-up along the specification's 100 us ramp, then the dip from 150 us with 10 ns edges
vsup vdd_src 0 pwl(0 0 100u {vdd} 150u {vdd} 150.01u {vdd/2} 151u {vdd/2} 151.01u {vdd})
rsup vdd_src vdd 1m

* trim at mid-range (16)
rt4 vdd trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend

* next stage: the sampler's 1.3 pF array behind its switch
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

bline line 0 v=1.758e-3*(temper + 273.15)
vend ramp_end 0 151.01u

* solver settings of the start-up decks (note on the timestep stop)
.tran 0.1u 230u 0 50n uic

.control
set num_threads=1
option chgtol=1e-16 trtol=1 itl4=200
save v(vptat) v(line) v(ready) v(ramp_end) v(vdd)
run

* ready low within the dip, then high again after V_PTAT has settled
meas tran ready_fall when v(ready)=0.15 fall=1 td=150u
meas tran ready_rise when v(ready)=0.6 rise=1 td=151.01u
meas tran ready_power when v(ready)=0.6 rise=1
let fall_us = (ready_fall - 150e-6) * 1e6
let rise_us = (ready_rise - 151.01e-6) * 1e6
let power_us = (ready_power - 100e-6) * 1e6
echo fall_us = $&fall_us
echo rise_us = $&rise_us
echo power_us = $&power_us
.endc

.include ../lib/settle.inc

.end
