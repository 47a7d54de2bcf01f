# Settling run preset off its own lock point

The settling run of the two-run form failed its settled check at ff (`loop-ff-settling.md`): after the release at 0.3 µs the phase error ran to about −50 ps (feedback leading) and came back only around 0.65 µs. Two offsets in the start caused it, and both sat in the preset of vctrl.

The behavioural oscillator of the settling run takes its tuning from a cubic fitted to the five points of the 50-point curve, while the filter was preset where a straight line between the two nearest points crosses 3.125 GHz. The ff curve is bent (its gain falls from 245 to 85 MHz/V over the window), so at that preset the fitted oscillator ran 2.8 MHz fast. Its own lock point lies 12.9 mV lower. In addition, the pump's start through en puts a fixed charge on the filter: vcp jumps by about 100 mV within 0.2 ns of the start, and the three filter nodes settle about 2.6 mV above the preset (ff, within 200 ns, steady to 0.02 mV at the release). The loop therefore had to move vctrl by about 16 mV after the release, which takes the filter's slow zero tail.

The bench now presets the settling run at the fitted curve's own lock point, less the shift that a held run measures. One to three held runs of 0.32 µs each (about 20 s each) bring the held vctrl to within 0.5 mV of the lock point, which is under 0.2 MHz at the ss gain. With that, the phase error is flat from the release. At ff the two windows before the step differ by 0.1 ps, and at ss by 1.2 ps at 48 cycles. The step therefore moved from 0.9 to 0.7 µs and the run ends at 2.7 µs.

The whole transistor loop at tt trims its preset on the held frequency itself, so the start charge is already inside its trim. It has a different slow start: device bypass in the loop deck puts a false DC current of about 1 µA on the oscillator's control input (see the note on the control input's DC current from device bypass), so the error rises from 0 to its static value of about +20 ps over the first 15 cycles after the release.

The behavioural oscillator of the settling run now also carries the oscillator's control input as `control_input` measures it at the lock point (a capacitance behind a resistor, tuned from the capacitor node, and the DC current). The held runs absorb the DC current's droop during the hold in the same preset correction.

Runs: `build/runs/loop/s_ff2` and `s_ss1` (settling runs alone), `runs/loop-ff.txt` and `runs/loop-ss.txt`.
