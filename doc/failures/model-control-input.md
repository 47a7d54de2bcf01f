# Phase margin missed the oscillator's control input

The model drove the oscillator's frequency straight from vctrl. In vco_core, vctrl reaches the varactors through R5 and R6, so the pin is a capacitance of about 1.2 pF behind a resistor, and the tank follows the capacitor's node. That adds a pole near 15 to 25 MHz and loads C3, which cost 10 to 17° of phase margin at the top of the bandwidth window. The transistor loop at tt overshot the model by more than 20% of the step for the same reason.

The model bench now measures the input in its kick run. After the kicks, vctrl steps by 50 mV at the nominal lock point and again at the lowest lock point, and a 0 V source at the oscillator's pin carries the current. A capacitance behind a time constant is fitted to the measured vctrl and current. On the final cells it reads 1.124 pF behind 8.29 ns at tt (0.94 V) and 1.261 pF behind 10.79 ns at ss (0.86 V), and about 10% more of both near 0.3 V. Each lock point takes the input interpolated in vctrl between the two readings, and the behavioural loop and the linear model both carry it.

With the input counted, the filter of 6.45 kΩ, 67.2 pF, 1.53 pF, 3.2 kΩ and 1.0 pF kept only 42.7°. A small C2 and C3 let the input's own capacitance be the high-frequency shunt, and a short R3 keeps its pole above the input's. The filter is now R1 6.26 kΩ, C1 74.3 pF (42 MIM units), C2 0.25 pF, R3 1.03 kΩ and C3 0.25 pF. The `model` bench on the final cells gives at least 62.3° at tt and 57.9° at ss (`runs/model-tt.txt`, `runs/model-ss.txt`), and ff is in `runs/model-ff.txt`. The attempts are in `runs/model-attempts.txt`.
