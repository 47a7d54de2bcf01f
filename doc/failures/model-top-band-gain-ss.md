# Loop bandwidth above 3 MHz at ss in the top band

At ss the N = 25 target locks in band 15 as low as vctrl 0.76 V, where the oscillator's gain is about 347 MHz/V. With pump setting 3 (about 190 µA at ss) the filter of 7.5 kΩ, 55 pF, 1.375 pF, 3.75 kΩ and 1.0 pF gave 3.18 MHz of bandwidth and 54.5° of phase margin, against 3.0 MHz and 55°. Every other lock point and setting lay between 1.21 and 2.90 MHz, so the 48 values spread about 2.6:1 against the 3:1 that the specification allows. Their centre sat high, and the margin peaked near 1.8 MHz at ss because R1·C1 is longest there.

The spread comes from the gain over the lock points (about 1.7:1 at ss and ff) times the pump settings (1.5:1), so no filter brings it under 2.6:1. The filter has to centre it instead. A filter with 0.86 times the impedance and R1·C1 5.6% longer gave 1.30 to 2.86 MHz and at least 59.3° at ss (build/signoff-model-ss), but it was chosen before the oscillator's control input was in the model, and with that input it keeps only 42.7°. The filter that replaced it is described in `model-control-input.md`.
