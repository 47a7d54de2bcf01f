# Loop start through en

The first loop bench reached its start state through ngspice's operating point with en high, and started the tank with a 1 mA ideal current pulse into gp. At ff the operating point did not converge (see `loop-operating-point-ff.md`), and at tt the start state moved when the iteration limits changed.

Every loop deck now starts with `uic` and computes no operating point. Only the band, divider and pump-setting pins, hold, and the filter's three capacitor nodes (vctrl, vcp and C1 at the lock voltage) are preset. Every other node starts at 0 V, en is low for the first 1 ns and then steps high through 1 kΩ with a 100 ps edge, and the oscillator starts from the bias as it does in the `osc` bench.

Starting this way showed four faults of the old schedule:

- The pump's replica servo settles about 230 ns after en. Released at 0.1 µs, as in the first loop, the settling run drifted 122 ps off within 60 ns of the release and failed the settled check before the step. The pump is now held until 0.3 µs.
- After the release the loop still has to build its static phase error, which the settling run reached only at about 0.55 µs at ss and ff. With the step at 0.7 µs the two windows before the step differed by 6.0 ps at ff, over the 5 ps of the settled check, so the step now comes at 0.9 µs and the run ends 2.0 µs later, at 2.9 µs.
- The ten-cycle run of the two-run form was first released at 0.1 µs, to save time at 50 points a cycle. At ss, with the divider 297 ps late, the pump then moved vcp by −227 mV over the ten reference edges, the wrong way, most likely because its bias and servo were still starting (the servo settles 269 ns after en at ss). The ten-cycle run is now held to 0.3 µs as well.
- With the reference withheld, the detector latches dn on the divider's edges. The first reference edge is placed 0.5 ns after a divider edge, so that it clears both flip-flops while the pump is still held, and the pump is released 2 ns after it.

The reference is withheld until the release because every reference edge is a breakpoint, and the step pattern moves the simulated oscillator's phase (see `loop-preset-alignment.md`). A held run with no reference therefore gives the divider's edges after the release exactly as the run with the reference will have them, and the reference joins on those edges without a second alignment run. Each run checks that it repeats its held run's divider edges to 1 ps and fails otherwise.

Runs: `runs/loop-tt.txt`, `runs/loop-ss.txt` and `runs/loop-ff.txt`.
