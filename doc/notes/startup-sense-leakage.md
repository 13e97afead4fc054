# Start-up sense node held by leakage when hot

A start-up that mirrored the branch copy into an NMOS sink on the sense node, against a PMOS reference stack, stayed at zero current after the 100 us ramp at slow_cold and 125 C in a scratch run of the front end on the schematic, with ready high. The reference stack gives only 8 nA there, and the NMOS sink and the hysteresis devices on the sense node leaked more than that with their gates at zero, so the start-up read a running core.

The sense node is now pulled up by the PMOS copy of the branch current and pulled down by NMOS sinks that mirror the reference, so a core without current leaves only the small PMOS leakage against the reference. The same run then settled 5.5 us after the ramp.

At fast_hot and 125 C the start-up then drew 56 nA after the release. Gate tunnelling of the first inverter's NMOS (0.5/4 um, 8 nA with the gate at the supply) and subthreshold leakage of 2 um long NMOS devices made most of it. The inverter's NMOS is now 0.3/1 um, the off NMOS devices are 20 um long, and the reference stack has 16 devices. Over the corners at -40, 27 and 125 C it draws 8.3 to 35.2 nA (scratch runs of the front end on the schematic along the 100 us ramp, current out of the start-up's vss pin at the end of the run, which includes what it takes from vg, vcp and o1).
