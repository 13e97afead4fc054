# Supply-drop detector too weak when cold and leaky when hot

The detector compares vdd with a held copy of it: a PMOS with its gate on vdd and its source on held pulls drop up against a small NMOS sink. Dip scratch runs of the front end on the schematic showed three failures of the first cuts.

With held charged through a diode-connected PMOS, held lagged the supply by 0.18 V at slow_cold -40 C (0.90 V at 1.08 V), so the dip to 0.54 V left the detector PMOS 0.32 V on and drop reached only 0.09 V. A PMOS switch on drop now charges held, so held equals vdd until drop rises, and it is 50 um long, so held loses under 50 mV before drop turns it off at the dip's edge.

With a sink that mirrored a quarter of the start-up reference, drop sat at 37 mV at typical 125 C from the detector PMOS's leakage, and it reached 0.28 to 0.42 V during the ramp. The sink now mirrors the whole reference.

The delay capacitor was first reset by NMOS devices to ground and charged by the copy current. At fast_hot 125 C an off lv NMOS leaks 4 to 30 nA almost whatever its size (0.15/1 um 15.8 nA, 1/1 um 29.1 nA, 0.15/10 um 3.9 nA at 0.6 V, scratch operating point), more than the 12 nA copy, so ready never rose. An off 0.15/1 um PMOS leaks 0.23 nA there. The capacitor now sits between the delay node and vdd, PMOS devices reset the node to vdd, and the copy discharges it through an NMOS mirror. Because the capacitor is referred to vdd, the node keeps its reset level when the supply returns from the dip.
