* ptat front end: core, op-amp, start-up and trim

.subckt ptat_frontend vdd vss trim4 trim3 trim2 trim1 trim0 vptat ready
xcore vdd vss vg vcp va vb vptat nbias ptat_core
xamp vdd vss vb va vg nbias vcp o1 ptat_opamp
xstart vdd vss vg vcp o1 ready ptat_startup
xtrim vdd vss vptat trim4 trim3 trim2 trim1 trim0 ptat_trim
xwires vss vg vcp va vb vptat nbias o1 ptat_frontend_wires
.ends ptat_frontend

.include ptat_frontend_wires.spice
