* sar_adc_wires: estimated wire loads of the SAR converter outside the drawn array, whose own
* straps, bridge plate and bottom-plate tracks come with its extracted netlist

.subckt sar_adc_wires vss top_msb top_lsb top_ref bus rst_b smp smp_b en en_b clkc
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt

* top plates, from the array's pins
* 60 um of Metal3 to the comparator and the reset switch
XCtop_msb top_msb vss cparasitic c=4f
* 10 um of Metal3 to the reset switch at the array's edge; the bridge does not allow for it (0.04 LSB)
XCtop_lsb top_lsb vss cparasitic c=1f
* the same route as the MSB side, so the comparator inputs stay matched
XCtop_ref top_ref vss cparasitic c=4f

* bottom-plate bus, 200 um of Metal2 along eleven drivers at 73 aF/um
XCbus bus vss cparasitic c=15f

* control lines
* 100 um of Metal2 to three reset gates
XCrst_b rst_b vss cparasitic c=7f
* 200 um each along eleven input switches and the transmission gate
XCsmp smp vss cparasitic c=15f
XCsmp_b smp_b vss cparasitic c=15f
* 150 um each along the driver gates
XCen en vss cparasitic c=11f
XCen_b en_b vss cparasitic c=11f
* 50 um to the comparator
XCclkc clkc vss cparasitic c=4f

* driver to the array's bus pin, 40 um of Metal2 each
XCb9 b9 vss cparasitic c=3f
XCb8 b8 vss cparasitic c=3f
XCb7 b7 vss cparasitic c=3f
XCb6 b6 vss cparasitic c=3f
XCb5 b5 vss cparasitic c=3f
XCb4 b4 vss cparasitic c=3f
XCb3 b3 vss cparasitic c=3f
XCb2 b2 vss cparasitic c=3f
XCb1 b1 vss cparasitic c=3f
XCb0 b0 vss cparasitic c=3f
XCbt bt vss cparasitic c=3f
.ends sar_adc_wires
