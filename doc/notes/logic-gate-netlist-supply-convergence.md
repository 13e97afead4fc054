# Gate netlist stops at a clock edge with a resistive supply

The gate netlist of sar_logic (build/logic/sar_logic.spice, 115 kit cells on transistors) was run at the typical corner in a scratch deck with clk and start through 50 ohm and 2 ns edges. With vdd fed through 1 ohm, every run stopped with "timestep too small" (trouble with node vdd, or cause unrecorded) within 1 ns after a rising clk edge, at E0 to E4 depending on the maximum step. The stop was not cured by 10 pF or 1 nF on vdd, KLU or Sparse, reltol 1e-3 alone, itl4 = 100, maxord 1, trapezoidal integration alone, gmin 1e-10, vntol 1e-4, abstol 1e-9 or 1e-13 alone, or rshunt. Each kit cell on its own, and the whole netlist with an ideal vdd source, ran through the same edges.

Two settings carried the logic alone through its clock edges in scratch runs: chgtol = 1e-16 (4 us of simulated time in 100 s of CPU) and trapezoidal integration with reltol 1e-3 (15 us in 136 s). The second is too loose for a converter whose LSB is 0.88 mV, so convert and power set chgtol = 1e-16 on top of the configuration's options. An earlier abstol = 1e-13 beside it is dropped.

Since the decks power up from zero, the whole-macro conversion also needs a maximum step of 5 ns (tran 5n). At typical and 27 C on the schematic, a scratch run with a 20 ns step stopped with "timestep too small" at 163 us, in the last bits of the conversion, while the same deck with 5 ns ran to the end at 27 and 125 C in about 1500 s of CPU each (code 600 at 27 C, 795 at 125 C).

The convert deck later moved to KLU with a 10 ns step, which ran the same seven of its nine points in half the CPU time (see the note on the CI run time); the power deck keeps Sparse and 5 ns. The cause is still not found. The options are a work-round in the two decks that carry the gate netlist; the trim benches run the RTL in d_cosim and do not need them.

Later, with the supply behind 1 mohm, the convert bench runs the logic from its RTL, and the power deck, the one deck left with the gate netlist, keeps chgtol 1e-16 with a 1 us bound in place of 5 ns. The d_cosim decks need chgtol 1e-16 too (note "d_cosim conversions stopped at the comparator's decision").
