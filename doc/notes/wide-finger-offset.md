# Op-amp systematic offset from wide single fingers

With the second-stage PMOS drawn as one 32 um finger, the core settled with 1.2 mV between the branch tops (V_PTAT 0.541 V instead of 0.531 V) in a scratch operating point of the front end at the typical corner on the schematic. The kit's MOS model gives a single finger wider than about 10 um far less current than the same width split into fingers, so the second stage could not balance the first stage at equal drain voltages. Every device now keeps its fingers at 5 um or less, and the offset fell to 0.13 mV.
