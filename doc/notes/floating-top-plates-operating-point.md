# Operating point with floating top plates

The whole-macro decks start in hold: before the first start edge the logic drives track low, so the top plates, the reference node and the bottom-plate bus float, with only capacitors and off switches on them. ngspice's operating point then has no DC path on those nodes and returned NaN. The configuration's options set rshunt = 1e12 (1 Tohm from every node to ground), which defines the nodes and moves nothing that a bench reads: at 1 V it draws 1 pA, against the reset switches' own leakage of the same order.
