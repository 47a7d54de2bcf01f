# Tuning readings taken before vctrl had settled

The `osc` bench and `osc.tuning_map` read a frequency 20 ns after a vctrl step of up to 0.35 V and 45 ns after a larger one. The oscillator does not follow vctrl that fast. At ss in band 14 a step of +0.15 V still reads 10.1 MHz low in the 4 ns window that ends 24 ns after it, and a step from mid-rail to 0.3 V still reads 14.2 MHz high 49 ns after it. The frequency has a tail of about 20 ns, longer than the 6 to 10 ns of the vctrl input network, as the varactor gates recover through their bias feed. Every gain curve read level by level was therefore pulled toward the level before, and so were the first bands read after each level change of the band map.

| Wait after the step | +0.15 V step | 0.855 V to 0.3 V |
| --- | --- | --- |
| 20 ns | -12.9 MHz | +57.1 MHz |
| 45 ns | -3.1 MHz | +14.2 MHz |
| 80 ns | -0.44 MHz | +2.5 MHz |
| 100 ns | -0.11 MHz | +0.71 MHz |

Errors at ss, band 14, against the reading 120 ns after the step (`build/runs/osc/levelstep`).

Fix: a level change waits 80 ns and a step of more than 0.35 V, or the first band change after the start, waits 120 ns. The gain curve of the `osc` bench is read upwards over the middle 75% of the window (five levels), which is all that the gain figures use.

The longer waits run at a step of up to 20 ps, set by the Verilog-A step limit that the model also uses (`model/step_window.va`), and the step returns to 5 ps 2 ns before each 4 ns reading. On the gain curve at tt this moves no frequency by more than 0.08 MHz and halves the timepoints of the waits (`runs/osc-speed-attempts.txt`).
