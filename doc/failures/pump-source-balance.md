# Pump source and sink did not balance

The pfet reference leg of the pump ran at a higher drain voltage than the sink units and gave about 8% more current, so source units at 95% of a unit plus a small trim could never balance the sink. At the top of the window the 4 µm steering pfets also dropped 0.23 V at 225 µA, which pushed the sources out of saturation at vcp = 1.5 V.

Fix: the source units were cut to 85% of a unit with a 40 µm trim device, and the steering switches were widened to 12 µm (pfet) and 10 µm (nfet). Note that the kit's pfet_01v8_lvt has no bin at L = 0.15, so the switches are pfet_01v8 and the lvt devices use L of 0.35 or more.

The source units were later cut to 77.5% of a unit, so that the trim keeps its range at vcp = 0.3 V when hot (see the note on the pump's trim range when hot).
