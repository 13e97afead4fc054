# Gate netlist stops at a clock edge with a resistive supply

The gate netlist of sar_logic (build/logic/sar_logic.spice, 115 kit cells on transistors) was run at the typical corner in a scratch deck with clk and start through 50 ohm and 2 ns edges. With vdd fed through 1 ohm, every run stopped with "timestep too small" (trouble with node vdd, or cause unrecorded) within 1 ns after a rising clk edge, at E0 to E4 depending on the maximum step. The stop was not cured by 10 pF or 1 nF on vdd, KLU or Sparse, reltol 1e-3, itl4 = 100, maxord 1, trapezoidal integration, gmin 1e-10, vntol 1e-4, abstol 1e-9 or rshunt. Each kit cell on its own, and the whole netlist with an ideal vdd source, ran through the same edges.

The cause is not yet found. It is unresolved: the conversion check of the gate netlist was made with an ideal vdd source, and the benches that put the gate netlist under the 1 ohm source impedance (convert, power) must be checked for the same stop.
