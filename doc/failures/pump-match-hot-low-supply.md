# Pump match at the bottom of the window, hot and at low supply

The pump's up and dn currents must match within 2% with both switches on, from 0.3 V to VDD - 0.3 V on vcp. At the crossing of ff transistors with res and cap low at 125 °C and 1.71 V, the block bench (`benches/pfdcp.py cp servo pfd win lpf`) reads 2.95% at vcp = 0.3 V with pump setting 0, 2.31% with setting 1, 1.66% with setting 2 and 1.07% with setting 3. From vcp = 0.485 V upwards every setting matches within 1.05%, and at 1.41 V within 0.23%. The same bench at ss, -40 °C and 1.89 V reads -1.86% at worst.

The error grows as vcp falls and as the setting falls, so the most likely cause is the sink leg (cascode, select switch and on switch in series) leaving saturation near 0.3 V when it is hot and the supply is low. This has not been confirmed by reading the leg's node voltages. No fix has been made: the pump cell was frozen for this round before the crossing ran. The record is `runs/crossings-pfdcp-ff_hot_lv.txt` (run folder `build/runs/crossings/pfdcp-ff_hot_lv`).

Later fixed by cutting the source units to 77.5% of a unit: reading the inner nodes showed that the servo's trim sat at the supply rail, not that the sink left saturation (see the note on the pump's trim range when hot). The block bench at the crossing then reads -0.81% at worst (`runs/pump-crossing.txt`).
