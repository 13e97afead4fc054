# Start-up keeps kicking at the slow corner with a weaker bias leg

Scratch power-ups of the front end along the 100 us ramp, on the schematic, with MI at 32 um by 2 um behind RI, relaxed at ss and -40 C at 1.08 V and at 1.32 V: V_PTAT swung between 0 and 1.1 V with the start-up's kick node high most of the time. The first cut settled at the same points.

The start-up releases when MK, driven by nbias, overcomes its weak pull-up stack, with only 1.5 times to spare at -40 C. MI at 32 um behind RI gave about the first cut's bias current at typical and 27 C (nbias 0.293 V against 0.292 V), and the degeneration takes a larger share of it where V_SG is largest, at ss and -40 C, where the first cut's nbias of 0.337 V just releases the start-up. MI is now 48 um wide. Its bias current is then at or above the first cut's at every corner and temperature (nbias 0.344 V at ss and -40 C), which costs about 0.4 uA at typical, and the startup bench settles within 21.2 us at every point.

This was the first cut's start-up. The start-up that compares a copy of a branch current with a reference of its own has since replaced it and no longer reads nbias, and MI stays 48 um wide.
