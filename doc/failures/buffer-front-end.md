# Buffer too slow and too supply sensitive

The first buffer had four stages with weak cross-coupled inverters, which gave 217 to 294 ps of delay, -227 ps/V of supply sensitivity and 42 to 44% duty. A resistor-loaded differential front end was fast on its own (about 16 ps a stage), but the AC-coupled inverter after it stayed slow, and the chain still moved by -184 ps/V.

Fix: three stages with a larger self-biased input inverter behind 100 fF coupling capacitors and no cross-coupling, which gives 186 ps of delay and -98.6 ps/V on the rising edge at tt. The falling edge still moves by -211 ps/V, which the ripple row must answer. A divider driver of 4/8 µm was also too weak to divide by 24 at 4.5 GHz and was raised to 6/12 µm.
