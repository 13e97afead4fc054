# Operating point with floating top plates

The whole-macro decks first started from an operating point in hold: before the first start edge the logic drives track low, so the top plates, the reference node and the bottom-plate bus float, with only capacitors and off switches on them. ngspice's operating point then had no DC path on those nodes and returned NaN. The configuration's options then set rshunt = 1e12 (1 Tohm from every node to ground), which defined the nodes and moved nothing that a bench reads.

The decks now power up from zero with uic and need no operating point, and the shunt turned out to stop transients in comparator decisions (see the note on conversions stopped by the shunt conductance). It is no longer in the configuration. The SAR and comparator records were made while it was.
