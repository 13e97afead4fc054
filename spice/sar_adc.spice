* sar_adc: sampler, bridge array, bottom-plate drivers and comparator of the SAR converter

.include sar_adc_wires.spice

.subckt sar_adc vdd vss vref vin track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp

* sampling sequence
* The top plates open one inverter after track falls, the bottom plates leave the bus a delay cell
* later so the switches' charge never reaches a floating top plate, and the drivers wait for the
* input switches in both directions.
Xrst rst_b track vdd vss sg13g2_inv_2
Xtrack_delay track_delayed track vdd vss sg13g2_dlygate4sd3_1
Xsmp smp track_delayed vdd vss sg13g2_buf_2
Xsmp_b smp_b smp vdd vss sg13g2_inv_2
Xsmp_delay smp_delayed smp vdd vss sg13g2_dlygate4sd3_1
Xen_b en_b track smp_delayed vdd vss sg13g2_or2_1
Xen en en_b vdd vss sg13g2_inv_2

* driver gates
Xup9 up_b9 dac9 en vdd vss sg13g2_nand2_1
Xup8 up_b8 dac8 en vdd vss sg13g2_nand2_1
Xup7 up_b7 dac7 en vdd vss sg13g2_nand2_1
Xup6 up_b6 dac6 en vdd vss sg13g2_nand2_1
Xup5 up_b5 dac5 en vdd vss sg13g2_nand2_1
Xup4 up_b4 dac4 en vdd vss sg13g2_nand2_1
Xup3 up_b3 dac3 en vdd vss sg13g2_nand2_1
Xup2 up_b2 dac2 en vdd vss sg13g2_nand2_1
Xup1 up_b1 dac1 en vdd vss sg13g2_nand2_1
Xup0 up_b0 dac0 en vdd vss sg13g2_nand2_1
Xdn9 dn9 dac9 en_b vdd vss sg13g2_nor2_1
Xdn8 dn8 dac8 en_b vdd vss sg13g2_nor2_1
Xdn7 dn7 dac7 en_b vdd vss sg13g2_nor2_1
Xdn6 dn6 dac6 en_b vdd vss sg13g2_nor2_1
Xdn5 dn5 dac5 en_b vdd vss sg13g2_nor2_1
Xdn4 dn4 dac4 en_b vdd vss sg13g2_nor2_1
Xdn3 dn3 dac3 en_b vdd vss sg13g2_nor2_1
Xdn2 dn2 dac2 en_b vdd vss sg13g2_nor2_1
Xdn1 dn1 dac1 en_b vdd vss sg13g2_nor2_1
Xdn0 dn0 dac0 en_b vdd vss sg13g2_nor2_1

* sampler and bottom plates
Xsampler vdd vss vref vin bus top_msb top_lsb top_ref rst_b smp smp_b sampler
Xdrv9 vdd vss vref bus b9 smp smp_b up_b9 dn9 cdac_driver
Xdrv8 vdd vss vref bus b8 smp smp_b up_b8 dn8 cdac_driver
Xdrv7 vdd vss vref bus b7 smp smp_b up_b7 dn7 cdac_driver
Xdrv6 vdd vss vref bus b6 smp smp_b up_b6 dn6 cdac_driver
Xdrv5 vdd vss vref bus b5 smp smp_b up_b5 dn5 cdac_driver
Xdrv4 vdd vss vref bus b4 smp smp_b up_b4 dn4 cdac_driver
Xdrv3 vdd vss vref bus b3 smp smp_b up_b3 dn3 cdac_driver
Xdrv2 vdd vss vref bus b2 smp smp_b up_b2 dn2 cdac_driver
Xdrv1 vdd vss vref bus b1 smp smp_b up_b1 dn1 cdac_driver
Xdrv0 vdd vss vref bus b0 smp smp_b up_b0 dn0 cdac_driver
* termination unit: its pull-up stays off and it holds at vss whenever the drivers are on
Xdrvt vdd vss vref bus bt smp smp_b vdd en cdac_driver

Xcdac top_msb top_lsb top_ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vss sar_cdac

* comparator
* The tail stays on: switched with the reset switches, its start-up transient reached the
* top plates while they opened and left 2.5 mV between them (about 3 LSB).
Xclk clkc cmp_clk vdd vss sg13g2_buf_1
Xcomparator vdd vss top_msb top_ref clkc vdd cmp_latched sar_comparator
Xcmp cmp cmp_latched vdd vss sg13g2_buf_1

Xwires vss top_msb top_lsb top_ref bus rst_b smp smp_b en en_b clkc
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt sar_adc_wires
.ends sar_adc
