* estimated wire loads of the ptat front end, dropped once the block is drawn

.subckt ptat_frontend_wires vss vg vcp va vb vptat nbias o1
* mirror gate runs along both rows of the 16-unit mirror array (about 2 x 200 um), to the bias leg,
* the start-up's copy and the op-amp output, about 600 um of Metal2
xcvg vg vss cparasitic c=60f
* cascode gate runs beside the mirror gate
xcvcp vcp vss cparasitic c=30f
* 1x node spans the common-centroid array of 272 units and reaches the op-amp input
xcva va vss cparasitic c=60f
* 8x branch top is a short run from R1 to the op-amp input
xcvb vb vss cparasitic c=20f
* output leg to the trim string and on to the sampler's bus, about 300 um
xcvptat vptat vss cparasitic c=50f
* bias leg to the op-amp, about 200 um
xcnbias nbias vss cparasitic c=20f
* op-amp's second-stage gate to the start-up beside it, about 100 um
xco1 o1 vss cparasitic c=10f
.ends ptat_frontend_wires
