# Front-end operating points with the mirror near weak inversion

With the resized mirror the front-end record benches' DC sweeps over temperature (benches/records/frontend_lib.tcl) stopped at their first point at typical: Newton from the three nodesets, gmin and source stepping all failed, and the transient fallback stopped on a small timestep or settled with V_PTAT at 1.1 V. Nodesets on every node of a settled power-up did not help, and ngspice's transient operating point (optran) with a ramp of the sources stopped on a small timestep. The loop bench (benches/opamp_loop.sp), which solved at reltol 1e-3 from nodesets, landed 1.5% off the transfer line at typical and -40 C and 9% off at slow_cold and -40 C, where its check printed -180 degrees.

A power-up along the 100 us ramp reaches the running core at every corner and temperature, so the records now take each operating point from one, two side by side, and check that V_PTAT lies on the line and has stopped moving. On the first cut this gave the mirror record's ratio at 125 C and 1.08 V to within 1e-6 of the DC sweep.

The loop bench is now a command bench (benches/opamp_loop.tcl). It powers the deck's circuit up along the ramp, writes the last point of every node as a nodeset, and then runs the deck's operating point and AC analyses, which converge at once from there. This reaches the running core at five of the six points of the phase-margin row. At slow_cold and 125 C Newton still leaves the power-up's state and settles with V_PTAT at 0.744 V and the branch tops 5 mV apart, as do the first cut's nodesets at reltol 1e-3 with the mirror gate moved to the new V_SG, which the bench tries next. Optran with steps of 0.2 and 1 us stopped on a small timestep there, and with 0.5 us, or at reltol 1e-3, or with trapezoidal integration, ran for more than 2 minutes. The row has no value there yet. The startup bench, the mirror record and the headroom bench all settle on the line at that point.
