# Op-amp output stage latches low through the bias leg

A scratch power-up of the front end at typical and 27 C along the 100 us ramp, on the schematic, with the mirror resized to 20 um by 5 um units and the bias leg MI at the same current density (16 um by 5 um, a fifth of a branch leg), settled with V_PTAT at 1.19 V, the mirror gate at 0.43 V and nbias at 0.90 V. A DC solve from nodesets found the same state.

The op-amp takes its bias from the core's bias leg. With the mirror near weak inversion, MI carries 22 uA when the mirror gate falls to 0.43 V, against 1.4 uA for the first cut's 5 um by 25 um device. The output stage's pull-down (M7A and M7B, biased from nbias) then sinks about 40 uA, more than the 37 uA that M6 can source with o1 pulled low, so the op-amp cannot raise the mirror gate and the core stays fully on.

MI is now 48 um by 2 um behind RI, 110 kohm of rppd (0.5 um by 211 um). The resistor drops about 70 mV at the operating point and limits MI to about 8 uA when the mirror gate falls, so the pull-down stays weaker than M6. The same power-up settles on the transfer line at the three corners and three temperatures, and so does the startup bench.
