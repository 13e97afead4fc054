# Icarus reported time reversal in d_cosim conversions

With `delay=100p` on the d_cosim model of the logic, 1 to 3 of 9 conversions of a scratch run printed "Error: time reversal ... in Icarus Shim VPI" and stopped (typical, slow_cold and fast_hot, schematic, maximum step 1 us).

Cause: after an output event d_cosim cuts the next SPICE step to a third of the delay past the event time. When ngspice rejects a step and retries a shorter one, SPICE falls behind the time that Icarus has already reached, by up to a third of the delay, 33 ps here, and the shim refuses to step back.

Fix: `delay=2n`. The outputs then change 2 ns after the clock edge, well inside the 500 ns half period, and the step that follows an event is no longer cut to a few tens of picoseconds. Over 18 conversions at the three corners no time reversal was seen. That the longer delay removes the cause, rather than making it rarer, is not shown; a time reversal stops the run with an error, so it cannot pass unseen.
