# Transistor loop too slow at 50 points a cycle

The whole transistor loop has about 480 devices, and ngspice took about 3 ms for each Newton iteration. At 50 points a cycle of the oscillator, 2.5 µs of loop would take about two hours at tt.

Fix: the loop bench runs with a 20 ps step limit, reltol 2e-3 and device bypass, which halves the time. The whole bench still takes about 48 CPU minutes at tt, most of it the 2.5 µs run, which is over the 30 minutes that the whole-loop form allows. The two-run form is the next step. The coarser step lowers the simulated oscillator frequency by about 1%, so the bench measures the oscillator with the same options and then trims the preset on the loop deck itself, with the pump held off, before the run that counts. The band map in the README comes from the `osc` bench, which runs with an 8 ps step limit.
