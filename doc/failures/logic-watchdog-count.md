# Lock fell late with a 64-cycle reference watchdog

With the reference watchdog set to 64 fb_div2 cycles, the `reference_lost` case of the logic bench saw lock fall 1.076 µs after the reference stopped, over the 1 µs that DR-7 allows. At lock 64 cycles of fb_div2 already take 1.024 µs, and until the watchdog fires the detector holds dn, so the oscillator slows and each cycle grows longer.

Fix: the watchdog counts 32 fb_div2 cycles, which is 64 edges of fb_div2 and 0.51 µs at lock. It still cannot fire while clk_ctrl runs, because clk_ctrl toggles a flag that the watchdog sees change every fb_div2 cycle. While the reference is missing, the watchdog also holds the pump off and parks the filter, which brings vctrl back to mid-rail once it fires. Until then the detector holds dn and vctrl falls to the bottom of the pump's range (`logic-reference-loss-vctrl.md`). Lock now falls 0.55 µs after the reference stops (`python3 benches/logic.py`, case `reference_lost`, log in `build/logic/case-reference_lost-tt.log`).
