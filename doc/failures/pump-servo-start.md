# Pump servo started far from balance in the loop

In the first whole-loop run the dummy node of the pump sat at 1.75 V against 0.93 V on vcp, and the servo's trim node crept from 0.83 V toward its balance near 1.2 V over half a microsecond. The operating point of the whole loop had settled the rail-to-rail servo in a state far from balance, which a pump simulated on its own never shows. Until the servo caught up, the up and dn currents differed by several percent, so the loop drifted by about 500 ps before the phase step and its step response no longer matched the model.

Fix in the bench: the loop bench measures the pump at the lock voltage on its own, takes the settled trim and dummy voltages from that run, and presets them with the filter voltages. The circuit itself still starts from a poor state when the operating point lands there, and it recovers at about 0.3 V/µs, which the band search's hold time covers. A faster servo, or a unity-gain buffer that drives the dummy node, is the design fix and is left for the corners work.
