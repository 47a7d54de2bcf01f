# Row bench read the oscillator gain before the control input settled

The `pfdcp` row bench measures the oscillator's gain on transistors (band 8, vctrl stepped from mid-rail - 0.15 V to mid-rail + 0.15 V through 1 kohm and 2 pF) and gives it to the Verilog-A oscillator of its locked loop. It read the high level 10 to 20 ns after the step. The control input reaches the varactors through R5 and R6 (about 6 kohm) with about 1.1 pF behind them, and the varactor bias then recovers with a tail of about 20 ns, so the frequency was still rising by about 1 MHz every 2 ns in that window. On the seed 1 samples the gain came out 168.5, 149.5 and 189.5 MHz/V at tt, ss and ff, where the settled reading is 234.5, 225.2 and 244.8 MHz/V on the same cells (23 to 34% low). Since ref_spur scales with the gain, it read about 3 dB low.

The same loop drove the Verilog-A oscillator straight from vctrl with 20 fF of load, so the control input's R-C, which the filter now counts on as its last shunt, was missing from the loop.

Fix: the high level is read 80 to 90 ns after the step, which is within 0.1 MHz of a reading 110 to 120 ns after it at ss. To keep the run short, the step limit is 6 ps only from 30 ns before the low-level windows to the step and from 10 ns before the high-level window, and 100 ps elsewhere (two instances of `model/step_limit.va`, compiled under `build/model` by `make models`). The gain moves by 0.1% against 6 ps throughout. The same run records the current into the oscillator's vctrl pin, and an R-C fitted to its step (1.13 pF and 8.2 ns at tt, 1.28 pF and 10.8 ns at ss, 1.01 pF and 6.4 ns at ff) loads vctrl in the locked loop. The Verilog-A oscillator is tuned from the capacitor node, and ref_spur is taken from the reference tone there. The runs are listed in `runs/pfdcp-speed.txt`.
