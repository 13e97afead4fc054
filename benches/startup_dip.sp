startup_dip: ptat front end recovering from a 1 us dip of the supply to half its value

.include ../spice/ptat_frontend.spice

* power-up along the specification's 100 us ramp, then the dip from 150 us with 10 ns edges
vsup vdd_src 0 pwl(0 0 100u {vdd} 150u {vdd} 150.01u {vdd/2} 151u {vdd/2} 151.01u {vdd})
rsup vdd_src vdd 1m

* trim at mid-range (16); the pins follow the supply through their resistance
rt4 vdd trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend

* next stage: the sampler's 1.3 pF array behind its switch
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

* transfer line at the run's own temperature, and the dip's end as a node for the control block
bline line 0 v=1.758e-3*(temper + 273.15)
vend ramp_end 0 151.01u

* The step is bounded at 50 ns, with trtol 1 and 200 iterations a step. Without these some runs
* stopped with "timestep too small" in the first npn13G2 unit (note on the timestep stop).
.tran 0.1u 301.01u 0 50n uic

.control
set num_threads=1
option chgtol=1e-16 trtol=1 itl4=200
save v(vptat) v(line) v(ready) v(ramp_end) v(vdd)
run
.endc

.include lib/settle.inc

.end
