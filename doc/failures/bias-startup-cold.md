# Bias start-up held at the cold low-supply crossing

The bias cell is a constant-gm reference (M5 to M8 with R1) whose zero-current state is left through a start-up branch. M10 pulls the start-up node su up once en is asserted, M13 kicks the core, and M11 pulls su down again when vn rises, so M13 is off in normal operation.

In the first design M13 connected vp to vn. While M13 conducts, the core is a pfet diode pair (M7, M8) tied straight to the nfet diode M5, and vn settles at the voltage where those two diodes carry the same current. At ff models, 1.71 V and -40 C that point is vp = vn = 0.63 V with about 3 µA in M7 and M8, which is below the vn at which M11 overcomes M10. So su stayed at 1.51 V, M13 never let go, and the cell gave 6.07 µA of tail reference and 1.79 µA of pump reference (the oscillator did not start, and `make drift` stopped there). The release depended on a race between two thresholds, which only failed cold at low supply.

Fix: M13's source moves from vn to vss. The start-up now pulls vp down instead of shorting vp to vn, so M7 drives vn above its normal level while M13 conducts (about 0.3 mA for 20 ns) and M11 always trips. Any remaining M13 current raises vn further, so no partial state can hold. In steady state su sits at 4 to 8 mV and M13 carries 1 pA at tt and 0.4 nA at ff, 125 C, so the operating point is unchanged.

| Case | itail before | itail after | icp after | Icp*R1 after | Start-up after |
| --- | --- | --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 100.16 µA | 100.16 µA | 25.087 µA | 0.1880 V | 72.7 ns |
| ss, 1.71 V, 125 C | 106.15 µA | 106.15 µA | 20.193 µA | 0.1804 V | 87.5 ns |
| ff, 1.89 V, -40 C | 97.54 µA | 97.54 µA | 31.226 µA | 0.1963 V | 60.3 ns |
| ff, 1.71 V, -40 C | 6.07 µA (held) | 69.14 µA | 23.743 µA | 0.1750 V | 92.8 ns |
| ss, 1.89 V, -40 C, res and cap high | 64.50 µA | 64.50 µA | 23.905 µA | 0.1961 V | 110.6 ns |

The runs, including the other crossings, are listed in `runs/bias-startup.txt` (run folders under `build/runs/bias`).
