opamp_loop: phase margin of the ptat core loop through the Miller op-amp, run by benches/opamp_loop.tcl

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

* operating point: V_PTAT near the line and the branch tops balanced
op
setplot const
let vptat_op = op1.vptat
let line_op = op1.line
let balance_op = abs(op1.va - op1.vb)
let healthy = 1
if abs(vptat_op - line_op) > 0.05*line_op
  let healthy = 0
end
if balance_op > 2e-3
  let healthy = 0
end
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
let mag = abs(tloop)
let phase = 180/pi*cph(tloop)

* stabilising sign: the loop gain must be real and positive at low frequency
let margin = -180
let positive = 0
if real(tloop[0]) > 0
  let positive = 1
end
if const.healthy * positive > 0
  let margin = 0
  let n = length(mag)
  let k = 1
  let found = 0
  while k < n
    if found = 0
      if mag[k] < 1
        let fraction = ln(mag[k-1])/(ln(mag[k-1]) - ln(mag[k]))
        let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
        let found = 1
        let fc = frequency[k-1]*exp(fraction*ln(frequency[k]/frequency[k-1]))
        print fc
      end
    end
    let k = k + 1
  end
end
let dc_gain = mag[0]
print dc_gain
echo pm_deg = $&margin
.endc

.end
