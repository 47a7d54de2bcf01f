# Bandwidth judged only at the end bands

The `model` bench took bandwidth and phase margin at two lock points for each N, the lowest and the highest band that reach the target inside the pump window. The oscillator's gain is not monotonic in vctrl at every corner. At ff it peaks between 0.6 and 0.9 V, where the band search normally leaves the loop, and at the crossings with resistors high the design review estimated 3.34 to 3.69 MHz there from the recorded block figures, outside the 1.0 to 3.0 MHz row, while the end bands gave at most 2.19 MHz.

`lock_points` now returns every band that reaches each N, each at its own lock voltage, with the gain from the bench's own reference curve at that corner, scaled to the band's mid-rail frequency. The bench prints a bandwidth and a phase margin for every such band and every pump setting, and then the lowest and highest bandwidth and the lowest phase margin with the N, band, setting and gain where each occurs.

| Corner | Lock points and settings | Lowest bandwidth | Highest bandwidth | Lowest phase margin |
| --- | --- | --- | --- | --- |
| tt | 52 | 1.073 MHz (N = 24, band 5, setting 0, 125.6 MHz/V) | 2.765 MHz (N = 25, band 13, setting 3, 309.8 MHz/V) | 62.9° (same point) |
| ss | 40 | 1.304 MHz (N = 25, band 12, setting 0, 172.4 MHz/V) | 2.883 MHz (N = 24, band 15, setting 3, 337.6 MHz/V) | 57.9° (same point) |
| ff | 48 | 1.012 MHz (N = 25, band 3, setting 0, 113.2 MHz/V) | 2.477 MHz (N = 25, band 6, setting 3, 256.4 MHz/V) | 60.2° (N = 25, band 3, setting 0) |

At tt and ss the gain is highest near the bottom of the window, so the end bands already held the worst points. At ff the highest bandwidth rose from 1.97 MHz at the end band (band 8, 200.4 MHz/V) to 2.48 MHz at band 6, inside the row. The runs are `runs/model-tt.txt`, `runs/model-ss.txt` and `runs/model-ff.txt`. The bench was also run once at each crossing of `make crossings`, outside CI:

| Crossing | Lock points and settings | Bandwidth | Lowest phase margin | Outside 1.0 to 3.0 MHz |
| --- | --- | --- | --- | --- |
| ss, -40 °C, 1.89 V, res and cap high | 36 | 0.981 to 3.424 MHz | 57.2° | 0.981 MHz (N = 24, band 9, setting 0, 111.2 MHz/V) and five above 3.0 MHz, the highest at N = 25, band 14, setting 3, 387.9 MHz/V |
| ff, 125 °C, 1.71 V, res and cap low | 56 | 1.064 to 2.564 MHz | 62.1° | none |
| ss, res and cap low | 56 | 1.052 to 2.270 MHz | 61.5° | none |
| ff, res and cap high | 40 | 1.315 to 3.555 MHz | 55.9° | ten above 3.0 MHz, the highest at N = 25, band 13, setting 3, 403.8 MHz/V |

The two crossings with resistors high miss the bandwidth row at mid-window bands, as the design review estimated, and their phase margin stays above 55° by 0.9 and 2.2°. Those misses are left to a design change of the oscillator's gain and the pump current, which this change does not make.

The gains between the measured curves come from scaling one band's curve, which the bench checks on the second measured band (6.0 MHz worst error at tt). The gain near the bottom of the window also depends on the direction of the sweep by about 11% (`model-curve-sweep-order.md`).
