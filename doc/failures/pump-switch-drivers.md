# Pump switch drivers too weak for the reset pulse

The NAND and NOR drivers of the steering switches could not swing the switch gates fully within the 158 ps reset pulse of the detector. The pump current peaked at about 90 µA, the charge at zero phase offset was +8.3 fC, and the transfer slope near zero was twice the pump current.

Fix: wider NAND and NOR drivers and a doubled output stage in the detector. The charge at zero offset is now 3.7 fC, a static offset of -16 ps at tt. Widening the sink switches from 6 to 10 µm had raised it from 0.25 fC, so the drivers still need rebalancing.
