# Bridge-capacitor array records

The array sar_cdac is drawn by layout/sar_cdac.py, which `make layout` runs in KLayout (`klayout -b -r`, found on PATH) to write build/gds/sar_cdac.gds. Every unit, dummy and the bridge is the kit's cap_cmim PCell. The array is judged on its own by signoff/sar_cdac.toml, with the kit's KLayout DRC deck, LVS and capacitance extraction by signoff, and one specification row on the weight of the LSB sub-array. The whole macro simulates the extracted array once signoff/khutor_thermo.toml names its layout.

## Floorplan

The units sit on a 5.4 um pitch in 8 columns and 14 rows inside a ring of dummy units. Each group and each bit has its centroid at the array's centre, since the upper half of every group is the lower half turned through 180 degrees.

| Rows from the bottom | Contents | Top plate |
|---|---|---|
| ring | 10 vss dummies | vss |
| 0, 1 | 16 reference units, bottom plates on vss | top_ref |
| 2, 3 | 15 MSB units and a vss dummy in the spare place | top_msb |
| 4 | 10 vss dummies | vss |
| 5 to 8 | 32 LSB units with the termination unit | top_lsb |
| 9 | 10 vss dummies | vss |
| 10, 11 | 16 MSB units | top_msb |
| 12, 13 | 16 reference units | top_ref |
| ring | 10 vss dummies | vss |

Each bit of a group has as many units in the row beside the vss dummies as in the row beside the other group, so the fringe from either neighbour loads every bit in proportion to its size (b6, b5 and b1 to bt are too small to split). A TopMetal1 strap joins the top plates of each row. The reference and MSB rows run through ring dummies whose plates are both on that row's top plate, so every unit has the strap on both sides, and reach two spines on the left. The LSB rows end on the right in ring dummies on top_lsb. A vss strip of Metal5 runs between the ring columns and the units, so no Metal5 plate on a top plate faces a bottom plate. The bridge stands outside the ring beside the MSB row 3, with its Metal5 plate joined to that row's ring dummy (top_msb) and its top plate led up to the LSB strap of row 5.

Each bottom plate drops through Via4 and a Metal4 pad to a Metal3 track under its column, and the tracks run down to one Metal4 bus a net below the ring. A Metal4 mesh on vss covers every gap between the plates, so the top plates' fringe never reaches a track. Top-plate routes cross the tracks only above a bottom plate and that mesh.

| Port | Layer of the label | Place |
|---|---|---|
| top_msb | TopMetal1 | inner spine, left |
| top_ref | TopMetal1 | outer spine, left |
| top_lsb | TopMetal1 | right ring column, row 6 |
| b9 to b0, bt | Metal4 | left ends of the buses below the ring |
| vss | TopMetal1 | lower left ring dummy |

The bounding box is 68.11 um by 95.60 um, 6511 um2 (the figure sar_cdac.area_um2 of `signoff run signoff/sar_cdac.toml`).

## C_p and the bridge

C_p is the capacitance of the LSB-side top plate to everything but the capacitors drawn for it. It comes from `signoff extract signoff/sar_cdac.toml sar_cdac` on the layout of 2026-12-25, first with the 3.675 um bridge sized from the wire estimate of 6 fF, then again with the 3.71 um bridge that the first extraction gave. Both runs read 35.55 fF, so no further pass was made.

| Load on top_lsb, extracted | fF |
|---|---|
| to its own units' bottom plates, b4 to b0 | 11.45 |
| to the termination unit's bottom plate | 0.47 |
| to vss (dummies, separation rows, Metal4 mesh) | 19.42 |
| to the substrate | 4.21 |
| C_p, the sum | 35.55 |
| to top_msb, in parallel with the bridge | 0.57 |

C_b = (32 C_u + C_p) / 31 = (32 x 20.016 fF + 35.55 fF) / 31 = 21.81 fF. The extracted 0.57 fF between top_lsb and top_msb lies around the bridge itself and belongs to C_b, so the MIM is 21.24 fF, a 3.71 um square. The value is typed in xschem/sar_cdac.tcl and layout/sar_cdac.py, and the build never reads an extraction.

The 1 fF of route from the array's top_lsb pin to its reset switch (spice/sar_adc_wires.spice) and the switch's own junction lie outside the extraction, so the bridge does not allow for them. At 0.044 LSB per fF of C_p the route leaves 0.04 LSB; the junction was not estimated.

## LSB weight row

benches/cdac_weight.sp drives each bottom plate from 0 to 0.9 V through 1 kohm with 2 ns edges, one bit at a time and then b4 to b0 together, with bt held at vss and the top plates floating behind 1 Tohm. It reads the step of top_msb against top_ref, the comparator's input. With LSB = step(b5) / 32, the row's figure is step(b4..b0) / LSB - 31 and each bit's error is step / LSB - 2^k. The figures below are from `signoff run signoff/sar_cdac.toml` of 2026-12-25 on the extracted array. The row (lsb_weight, limit 0.5 LSB in magnitude) is met at every corner.

| Corner | LSB sub-array | b9 | b8 | b7 | b6 | b4 | b3 | b0 |
|---|---|---|---|---|---|---|---|---|
| typical | -0.015 | -0.744 | -0.296 | -0.145 | -0.116 | -0.008 | +0.004 | -0.004 |
| slow_cold | +0.057 | -0.698 | -0.279 | -0.137 | -0.108 | +0.030 | +0.023 | -0.002 |
| fast_hot | -0.103 | -0.824 | -0.328 | -0.160 | -0.128 | -0.054 | -0.018 | -0.008 |

All errors are in LSB against b5. The MSB bits read low against b5 by about 0.15% of their weight, mostly because the reference rows' fringe reaches the outer MSB rows' bottom plates (0.26 fF on b9) and b5 sits in an inner row. That is a gain error, which the trim takes out. Worked out from the same figures with the mean LSB of all ten bits, the largest step error at a major transition is -0.24 LSB (b9 at slow_cold) and the largest deviation from the end-point line 0.15 LSB. The spread between corners comes from the MIMs, which change by 10% at the cap corners while the wire does not.

The planted fault tests/faults/layout_dummy_plates.patch joins the top plate of one separation-row dummy to top_lsb and leaves its bottom plate on vss, about 20.5 fF more on the LSB side. In the same signoff run the faults check found the row failing at -0.70 (typical), -0.65 (slow_cold) and -0.77 LSB (fast_hot). LVS also fails on the patched copy (one more cap_cmim from top_lsb to vss), and DRC passes.

## Run cost

`/usr/bin/time -v signoff run signoff/sar_cdac.toml` took 16.5 s of user and 1.8 s of system CPU in 9.0 s of wall time, with SIGNOFF PASS: DRC without violation, LVS matching 96 devices and 15 ports, extraction, the row at three corners and the fault. An earlier run of the same configuration on a busier machine took 22.8 s of CPU.

## In the whole macro

With the layout named in signoff/khutor_thermo.toml, `signoff sim signoff/khutor_thermo.toml convert --corner typical --at temp=27` simulates the extracted array with the other blocks on their schematics and the wire loads outside the array. It read code 600 for V_PTAT = 0.52743 V, an error of +0.41 LSB (row conversion_typical met), in 105.8 s of user CPU and 106 s of wall time. That run was made while the array was drawn. The .ci/run named in the README then simulated the extracted array in every conversion of convert, trimmed and supply at the three corners.

## Two kit rules measured

layout/kit_rules.py measures two of the kit's rules on the drawn GDS by its own geometry, apart from the kit's DRC deck, which stays the check: the largest distance from any N+ active area outside an n-well to a substrate tie (LU.b), and the smallest space beside each wide line over the parallel run that the rule names. The table below is its output for build/gds/sar_cdac.gds (`make kit-rules`). The array holds no active area, so LU.b has nothing to measure, and the only wide lines are the Metal4 buses and mesh and the Metal5 plates and strips.

| Rule | Measured on sar_cdac | Areas or wide lines | Figure (um) | Rule (um) | Result |
|---|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | 0 | none | at most 20 | met |
| M1.e | Metal1 wider than 0.3 um, run above 1 um | 0 | none | at least 0.22 | met |
| M1.f | Metal1 wider than 10 um, run above 10 um | 0 | none | at least 0.6 | met |
| M2.e | Metal2 wider than 0.39 um, run above 1 um | 0 | none | at least 0.24 | met |
| M2.f | Metal2 wider than 10 um, run above 10 um | 0 | none | at least 0.6 | met |
| M3.e | Metal3 wider than 0.39 um, run above 1 um | 0 | none | at least 0.24 | met |
| M3.f | Metal3 wider than 10 um, run above 10 um | 0 | none | at least 0.6 | met |
| M4.e | Metal4 wider than 0.39 um, run above 1 um | 12 | 0.400 | at least 0.24 | met |
| M4.f | Metal4 wider than 10 um, run above 10 um | 0 | none | at least 0.6 | met |
| M5.e | Metal5 wider than 0.39 um, run above 1 um | 105 | 0.240 | at least 0.24 | met |
| M5.f | Metal5 wider than 10 um, run above 10 um | 0 | none | at least 0.6 | met |
| TM2.bR | TopMetal2 wider than 5 um, run above 50 um | 0 | none | at least 5 | met |

## Not run

No mismatch was simulated (the draws of finding R15 of the design review come with the model). Wire resistance was not extracted (parasitics "c"). Density and antenna rules were not run.
