startup: ptat front end settling after a 100 us supply ramp

.include ../spice/ptat_frontend.spice

vsup vdd_src 0 pwl(0 0 100u {vdd})
rsup vdd_src vdd 1m

* trim at mid-range (16); the pins follow the ramp through their resistance
rt4 vdd trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend

* next stage: the sampler's 1.3 pF array behind its switch, a fair stand-in for a block bench
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

* transfer line at the run's own temperature
bline line 0 v=1.758e-3*(temper + 273.15)

.tran 0.1u 250u uic

.control
set num_threads=1
save v(vptat) v(line) v(vdd) v(ready)
run
* waveform for the datasheet's plot, in the run's own folder
set wr_singlescale
wrdata startup_waveform.txt v(vdd) v(vptat) v(ready)

let ramp = 100e-6
let length = time[length(time) - 1] - ramp
let final = v(vptat)[length(time) - 1]
let target = v(line)[length(time) - 1]
let outside = abs(v(vptat) - final) gt 0.44e-3
let last = vecmax(time * outside)
let settle = last - ramp
if settle < 0
  let settle = 0
end
if abs(final - target) > 0.05 * target
  let settle = length
end
let settle_us = settle * 1e6
print final target
echo settle_us = $&settle_us
.endc

.end
