# Comparator without a decision at ff, 125 C and 1.08 V

The crossing run of the comparator's offset bench (`signoff sim benches/records/crossings.toml comparator_offset --corner fast_hot_low`, schematic, ff MOS with typical passives, 125 C, 1.08 V) found no decision at all: cmp stayed high over the whole ramp of the top input from 6 mV below the reference to 6 mV above it, and again in a scratch run of the same deck with the ramp widened to 60 mV either side. The decision bench at the same corner read 378 ns, against the design plan's 400 ns.

With the top input 40 mV above the reference, the latch's outt node fell from 1.08 V to only 0.57 V in the 450 ns between the clock's rising edge and the read, following the tail node down, and the NOR latch's input reached 0.33 V. Every charge that a StrongARM evaluation removes from its output, cascode and pair-drain nodes leaves through the tail device, so its decision time is about that charge over the tail current. The 0.15u/40u tail, whose gate sits at vdd, carried about 0.5 uA at typical and less at high temperature and low supply, too little to finish within the half clock period.

Fix: the tail is 0.15u/20u, about 1 uA, which adds about 0.6 uW at 1.2 V. The offset bench then decides at the centre of the ramp at all four crossings, and the slowest decision is 180 ns at fast_hot_low, 109 ns at slow_cold_low, 109 ns at slow MOS with fast passives and 48 ns at fast MOS with slow passives (crossings configuration, schematic). At typical it is 54 ns (`signoff sim benches/records/sar.toml comparator_decision --corner typical`).
