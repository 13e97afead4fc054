# Comparator tail switched with the reset switches

The first whole-macro conversion at 27 C (typical, schematic, gate netlist) read code 597 for V_PTAT = 0.52743 V, an error of -2.6 LSB, and a conversion of sar_adc with the RTL logic in d_cosim read 596 for 0.527 V. A scratch deck that held one DAC code on sar_adc and read the top-plate difference before the first comparison gave the ideal residue to 0.01 LSB after a long track from the operating point, but 2.2 mV (2.7 LSB at the comparator's 0.80 mV per LSB) too high after the converter's own sequence of hold, 2 us of track and hold.

The comparator's tail device had its gate on rst_b, so it turned on at E2 with the top-plate reset switches turning off. Its gate edge kicked the tail node to 1.9 V through the 0.15 um by 40 um device, and the pair's channels formed while the reset switches were still partly on. The MSB-side top plate shares that kick with top_lsb through the bridge and the reference node does not, so the two nodes kept different charges: a fixed offset of about 3 LSB.

Fix: the tail is on whenever the converter is powered (active tied to vdd in sar_adc), so the channels are formed before the top plates float. The same d_cosim conversion then read 599 for 0.527 V (-0.1 LSB). The cost is about 0.5 uA of tail current during tracking as well, 0.6 uW at 1.2 V. A tail clocked with the comparator clock was tried in the same deck and drifted by 2 mV over seven comparisons, so it was not taken.
