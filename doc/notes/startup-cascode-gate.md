# Slow start-up at the slow corner with the cascode gate left high

benches/startup.sp at slow_cold on the schematic printed settle_us = 122.8, with V_PTAT creeping up for 100 us after the ramp. The cascode gate bias comes from the op-amp's bias, which is zero while the core is off, so the cascodes blocked every leg even while the start-up device pulled the mirror gate low. A second start device now pulls the cascode gate low with the mirror gate, and the same run settles in 5.4 us.
