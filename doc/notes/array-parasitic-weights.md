# Bit weights moved by the drawn array's own wiring

The first layout of sar_cdac passed DRC and LVS at once, but its extraction (`signoff extract signoff/sar_cdac.toml sar_cdac`) put weight errors of several LSB into the array. The figures below come from benches/cdac_weight.sp at the typical corner on each extracted array. The first two layouts were read on top_msb alone, the later ones at the comparator's inputs (top_msb against top_ref), which adds the reference rows' fringe onto the MSB bits (about -0.4 LSB on b9).

| Layout | Read on | LSB sub-array (LSB) | b9 against 16 b5 (LSB) | Cause |
|---|---|---|---|---|
| LSB rows next to MSB rows, bottom-plate tracks on Metal4 under the lanes | top_msb | +9.19 | +5.83 | 4.94 fF between top_lsb and top_msb, and top plates coupled to tracks |
| vss dummy rows between the groups, Metal4 vss mesh over Metal3 tracks | top_msb | -0.73 | -5.21 | ring dummies and the spare on top_msb beside bottom plates |
| vss Metal5 strips beside the ring, spare on vss, 3.675 um bridge | both inputs | -0.55 | -0.74 | C_p of 35.55 fF against the 6 fF that sized the bridge |
| the same with the 3.71 um bridge | both inputs | -0.02 | -0.74 | |

In the first layout the TopMetal1 straps and plates of the LSB rows faced those of the MSB rows at 2.9 to 3.8 um, which Magic counts as 4.94 fF of sidewall coupling in parallel with the bridge. The weight of the LSB sub-array moves about 1.4 LSB for each fF there, and since the MIMs change by 10% at the cap corners while the wire does not, no bridge size would have held at every corner. Tracks under the gaps between rows also picked up the fringe of the top plates above them (0.29 fF from top_msb onto the single b0 unit's track, about 0.5 LSB of b0). A row of vss dummies now stands between each pair of MSB rows and the LSB rows, and the bridge stands 2 um clear of the ring, which brought that coupling to 0.57 fF, all of it around the bridge itself. The tracks run on Metal3 under a vss mesh of Metal4 that covers every gap.

In the second layout each MSB row ran through ring dummies whose plates were both on top_msb, so that the strap reached the spine and every unit had the strap on both sides. Their Metal5 plates stood 0.6 um from the end units' bottom plates, which gave about 0.41 fF from top_msb to each end unit, and the dummy in the spare place of the MSB rows did the same to its neighbours. The b9 units carried 0.59 fF each against 0.37 fF for b8 to b6, and b5 0.80 fF. A vss strip of Metal5 now runs between the ring columns and the array (the ring stands 0.1 um further out for it), and the spare place holds a vss dummy, its row being fed from the other end. The parasitic of each MSB unit to its own bottom plate is now 0.365 to 0.379 fF.

In the third layout only the bridge was wrong, since it still held the 6 fF estimate of C_p. It was then sized from the extracted C_p ("Bridge-capacitor array records"). The remaining -0.74 LSB of b9 against b5 is 0.15% of its weight and mostly a gain error, which the trim takes out.
