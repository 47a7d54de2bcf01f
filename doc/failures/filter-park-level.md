# Park held the filter 77 mV below mid-rail

A 2 µm head pfet in the switched park divider dropped enough to leave the parked filter 77 mV below mid-rail.

Fix: the head and foot switches were widened, and the parked level is now 2.45 mV below mid-rail, with the C1 node settled in 286 ns and vctrl in 178 ns.
