# Pump settings too far apart for the bandwidth row

The loop bandwidth must lie between 1.0 and 3.0 MHz at every corner, lock point and pump setting. With settings of 6, 7, 8 and 9 units of 25 µA the model bench read 0.857 to 2.70 MHz at tt, 1.05 to 2.82 MHz at ss and 0.821 to 1.93 MHz at ff (`runs/model-*.txt`). The oscillator's gain changes by about 2.2:1 over the lock points, and the settings added 1.5:1, so the spread of 3.2 to 3.4:1 could not fit a 3:1 row.

Fix: the settings are now 7.72, 8.22, 8.72 and 9.22 units. Seven full units and one unit of 0.72 width are always on, sel0 adds a half unit and sel1 a full unit, on the sink, the source and the replica. Every part unit has its select switch scaled with it, so all units see the same switch drop. Measured as the model bench measures the pump (3 ns pulses at the nominal lock voltage), setting 0 rises by 1.30, 1.27 and 1.29 times at tt, ss and ff, setting 3 rises by 1.02 times at each, and the ratio of setting 3 to setting 0 is 1.19 (`runs/pump-settings.txt`).

A base of 7.5 units was tried first. It raised setting 0 by only 1.225 times at ss, against at least 1.25: the unit count rises by exactly 1.25 times, and at ss the measured current grows a little less than the unit count. The base of 7.72 units puts the margins to both limits at about 1% at ss.

The figures come from the schematic. The model bench, which judges the bandwidth row, has not been run on the new settings here.
