# Reference alignment drifted between runs

The bench first aligned the reference with the divider from a short run whose reference started elsewhere. With a 20 ps step limit the simulated oscillator frequency depends slightly on where the time steps fall, and every reference edge is a breakpoint, so the divider edge at 0.1 µs landed 150 ps away from where the short run had put it.

Fix: every trial run uses the very reference of the final run, and the bench repeats the held-off run, moving the preset and the reference, until the held loop is within 0.5 MHz of the target and the divider edge within 20 ps of the reference.
