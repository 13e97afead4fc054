# First conversion read V_PTAT while the array still pulled it

With the supply behind 1 mohm and the logic from its RTL in d_cosim, the convert bench at slow_cold and -40 C read 3.85 LSB below its input, while the other points read within 0.5 LSB. The input was then averaged from 153 to 154 us, after the start edge at E0 = 152 us.

Cause: Icarus starts every flip-flop of the logic unknown, and only the first start edge makes the counter known. Until E0 the sampler did not track, so the array held whatever charge the power-up left on it. At E0 it connected to V_PTAT through the output leg, and V_PTAT was still recovering from that charge step in the 153 to 154 us window and at E2, where the array samples. The bench read a V_PTAT that was not the one in steady state: before E0 and again at 162 us V_PTAT was 0.410020 V, and the residue of the array after the last decision gave 466.74 LSB, consistent with the code 466 (scratch runs, slow_cold, -40 C, schematic).

Fix: the d_cosim wrapper of the logic (rtl/sar_logic_cosim.sv) starts the counter idle with the sampler tracking, as the logic sits between conversions, and the benches read V_PTAT in the clock before E0 (151 to 152 us). The synthesised logic is unchanged. In silicon a flip-flop powers up at 0 or 1, not unknown, and from any counter state the logic reaches idle, tracking, within 12 clocks with start low; the datasheet asks for those clocks before the first start edge, which is finding R1's case of a conversion starting from another DAC state.

With both changes the nine points of the convert bench read within -0.49 to +0.41 LSB.
