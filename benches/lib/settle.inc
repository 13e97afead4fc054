* settling of V_PTAT after ramp_end to within 0.5 LSB (0.44 mV) of its final value
* A run that ends more than 5% off the transfer line, or with ready low, counts as its whole length.

.control
let ramp = v(ramp_end)[0]
let last_index = length(time) - 1
let length = time[last_index] - ramp
let final = v(vptat)[last_index]
let target = v(line)[last_index]
let ready_final = v(ready)[last_index]
let supply_final = v(vdd)[last_index]
let outside = abs(v(vptat) - final) gt 0.44e-3
let last = vecmax(time * outside)
let settle = last - ramp
if settle < 0
  let settle = 0
end
if abs(final - target) > 0.05 * target
  let settle = length
end
if ready_final < 0.9 * supply_final
  let settle = length
end
let settle_us = settle * 1e6
print final target ready_final
echo settle_us = $&settle_us
.endc
