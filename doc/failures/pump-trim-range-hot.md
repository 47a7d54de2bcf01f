# Pump trim out of range at the bottom of the window, hot and at low supply

At the crossing of ff transistors, 125 °C and 1.71 V the pump's up/dn match with both switches on read 2.95% at vcp = 0.3 V and setting 0, against a limit of 2% (`doc/failures/pump-match-hot-low-supply.md`). A run of the same pump deck with the inner nodes recorded (`build/runs/pump-helper/probe.py`, folder `build/runs/pump-helper/p-ff_hot_lv-b-sel0`, pump with the new settings and 85% source units) showed the cause. At vcp = 0.3 V the servo's trim node sat at 1.57 V to 1.62 V on a 1.71 V supply, so the trim device was off, and the replica node stood 41 mV above vcp when idle and 75 mV above it with both switches on. The sink units are close to the edge of saturation there, so the source units alone (85% of a unit each) already gave more than the sink. The servo could only lower the source by raising the replica node, which gave the replica sink more drain voltage than the main sink and left the up current high. That run read 1.98% at 0.3 V.

Fix: the source units (main and replica) were cut from 85% to 77.5% of a unit (31 µm against the 40 µm diode), with the part and half units scaled to match. At the same crossing the trim node now sits at 1.38 V at vcp = 0.3 V, the replica node within 6 mV of vcp, and the worst match over every setting and the whole window is -0.81% (`runs/pump-crossing.txt`, folder `build/runs/pump-helper/x-ff_hot_lv-c`). At the cold, high-supply crossings with setting 3 at the top of the window, where the trim supplies the most, the trim node stays at 0.99 V (ss, -40 °C, 1.89 V) and 1.16 V (ff, -40 °C, 1.89 V), so it keeps its range there too.

The figures come from the schematic.
