# Varactor bias resistor of negative length

R2 of `vco_core`, the step between the centre-tap bias and the gate bias of varactor section A, was drawn with L = -0.56 µm. ngspice accepts such a kit resistor with only the warning "resistance too low or not given" and sets it to 1 mΩ, so the two gate biases of section A sat on the centre tap, the kit's mismatch term took the root of a negative area, and the device could not be drawn.

Fix: the staggered bias was derived again with real resistors. R1 (1 × 7.5 µm, about 2.6 kΩ) lifts the gates of section B 0.36 V above the centre tap, and R2 (0.5 × 55 µm) with R11 (0.5 × 23 µm) divide the follower replica's gate-source voltage, so that the gates of section A sit 0.57 V below the centre tap. Section A then tunes the lower part of the pump window and section B the upper part.

The unit test `tests/test_netlist_sizes.py` rejects any kit device of zero, negative or garbled size in the netlists under `build/xschem`, and the `osc` and `bias` benches stop when ngspice prints that warning.
