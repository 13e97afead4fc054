# Output mirror ratio falls at 125 C and 1.08 V

The mirror-ratio record (benches/records/frontend_mirror.tcl at typical on the schematic) gave a ratio of 1.00043 at 27 C and 1.2 V but 0.99722 at 125 C and 1.08 V. After the trim at 27 C this read 1.28 K low at 125 C, against 0.1 K that the error budget allows the mirrors.

The mirror devices were 10 um by 10 um, so at 2.4 to 3.2 uA they needed a V_SG of 0.57 to 0.61 V and sat with a V_SD of only 0.18 to 0.25 V. The kit's model puts their V_SDsat at 0.30 V at 125 C, so they worked 50 to 80 mV inside the linear region, where their current followed their drain voltage at about 0.15% per mV. At 125 C and 1.08 V the output cascodes kept only 0.14 V between their source and V_PTAT, so they needed a higher source than the branch cascodes, and the output mirror's drain ended 2.2 mV above the branch mirrors' drains. Over 1.08, 1.2 and 1.32 V at 125 C the ratio error was -0.32%, -0.17% and -0.13% of the 27 C value, which follows that drain step. These figures came from scratch operating points of the metered core of that record at typical, on the schematic.

## Fix

Each mirror leg is now built from unit devices of 20 um by 5 um in four fingers (100 um2), four for each branch leg and eight for the output leg, in two rows A B O O O O B A and B A O O O O A B. A leg's W/L of 16 brings V_SDsat down to 0.155 V at 125 C, near the weak-inversion floor of about four thermal voltages. The cascode bias diode MM9 (2.5 um by 10 um) sets the mirrors' V_SD to 0.22 V there, and the cascodes (16 um by 1 um) keep the rest of the 0.38 V below V_PTAT. Every mirror device is now 61 to 80 mV above saturation at 125 C and 1.08 V at the three process corners, and the output cascodes are within 15 mV of the saturation edge.

A leg's 400 um2 (800 um2 for the output leg) keeps the threshold-mismatch error that the 27 C trim leaves at 125 C near the first cut's. The kit's threshold mismatch of 2.2 mV um over a leg's area, times the change of gm/I from 27 to 125 C (21.3 to 15.9 per volt at W/L 16), gives about 0.4 K sigma at 125 C for the three legs together, against about 0.37 K for the first cut, whose gm/I was lower but whose legs were a quarter of the area.

The mirror-ratio record now reads -0.135 K at 125 C and 1.08 V at typical (-0.131 K at slow_cold, -0.143 K at fast_hot), against -1.277 K before. It still misses the 0.1 K budget. About -0.085 K is the drain step that remains, 2.6 mV at 1.08 V, and about -0.05 K is the drain-junction leakage of the cascodes at 125 C: each branch cascode's drain sits at V_BE, 0.6 V below the well, and leaks 1.0 nA, while each output cascode's drain sits at V_PTAT, 0.38 V below the well, and leaks 0.65 nA. Wider cascodes would hold the drain step lower but leak more in proportion to their width, and narrower ones the reverse, so 16 um is near the best of the two.

The change brought four more failures, each with its own note: the op-amp's output stage latched low through the bias leg ("Op-amp output stage latches low through the bias leg"), the start-up kept kicking at the slow corner and -40 C ("Start-up keeps kicking at the slow corner with a weaker bias leg"), the loop's phase margin fell to 24 degrees ("Loop phase margin with the larger mirror"), and the front end's DC operating points no longer converged ("Front-end operating points with the mirror near weak inversion"). The rsil share of R1 moved from 5.0% to 5.4%, since it no longer has to absorb the old mirror's 0.66 K at 125 C and 1.2 V (front-end record).
