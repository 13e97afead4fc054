# V_PTAT disturbed when the ready delay ended

The first delay charged its capacitor from a PMOS copy of the core current (vg and vcp) towards vdd, and a weak PMOS pulled the node to vdd once the first inverter switched. In the dip scratch run of the front end on the schematic at typical 27 C the startup_dip figure rose from 17.0 to 36.7 us, and at slow_cold -40 C from 20.4 to 48.3 us, although V_PTAT had settled before ready rose.

The pull-up drove the copy from saturation into triode within a few nanoseconds, and the change of its gate charge kicked vg and vcp, so V_PTAT left its 0.5 LSB band and settled again. The copy now feeds an NMOS mirror that discharges the delay capacitor, so it stays in saturation, and the pull-up is gone. The same runs then give 16.9 and 20.5 us.
