* ptat front end: core, op-amp, start-up and trim

.subckt ptat_frontend vdd vss trim4 trim3 trim2 trim1 trim0 vptat
xcore vdd vss vg vcp va vb vptat nbias ptat_core
xamp vdd vss vb va vg nbias vcp ptat_opamp
xstart vdd vss vg vcp nbias ptat_startup
xtrim vdd vss vptat trim4 trim3 trim2 trim1 trim0 ptat_trim
xwires vss vg vcp va vb vptat nbias ptat_frontend_wires
.ends ptat_frontend

.include ptat_frontend_wires.spice
