# Reference watchdog tripped with the reference present

In the first logic the watchdog watched a flag that clk_ctrl flipped on every rising edge. In the logic bench's `rounding` case with the oscillator started a half or three quarters of a feedback cycle late, the watchdog fired 2 µs into acquisition, just as the loop reached lock, and the search ran again, so lock did not come within 20 µs.

At lock fb_div2 runs at the clk_ctrl rate and can have its rising edge on the same instant as clk_ctrl. Each sample of the flag then resolves to the value before or after its change. When the outcome alternates, every second change is missed and the sampled flag stands still for as long as the pattern lasts. The model reproduces this because both clocks move on the same 50 ps step.

Fix: the flag now changes every second clk_ctrl cycle. A change is then seen at most one fb_div2 cycle late and never missed, and the watchdog still fires about 0.55 µs after the reference stops. The `rounding` case passes at all eight start phases, and the cold starts run at four start phases each (`python3 benches/logic.py`).
